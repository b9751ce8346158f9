* ------------------------------------------------------------------------------
* purecouple.spice         servo-coupled gain stage, top level
* ------------------------------------------------------------------------------
.subckt purecouple inp inn outp outn iref pulse vdd vdd_logic vss

XBIAS  iref vcm vcasn vcasp vbp vtail vbn icopy vdd vss                     pc_bias
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 holdb vdd vss                                    pc_core
XDIV   icopy phi phib itail1 itail2 vdd vss                                   pc_divider
XLS    pulse phi phib vdd_logic vdd vss                                       pc_lshift
XRST   phi phib vbp holdb vdd vss                                             pc_reset

* ---- wire load estimates -------------------------------------------------------
CWI    icopy  vss  20f
CWT1   itail1 vss  30f
CWT2   itail2 vss  30f
CWPH   phi    vss  20f
CWPB   phib   vss  20f
CWH    holdb  vss  30f
.ends purecouple
