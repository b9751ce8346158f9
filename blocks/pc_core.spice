* ------------------------------------------------------------------------------
* pc_core.spice            gain stage with its two servo op-amps
* ------------------------------------------------------------------------------
.subckt pc_core inp inn outp outn vcm vcasn vcasp vbp vtail vbn itail1 itail2 vdd vss

XGAIN  inp inn outp outn ctlp ctln vcm vcasn vcasp vbp vtail vdd vss  pc_gain
XSP    outp vcm ctlp itail1 vbn vdd vss                               pc_servo
XSN    outn vcm ctln itail2 vbn vdd vss                               pc_servo

* ---- wire load estimates -------------------------------------------------------
CWCP   ctlp  vss  30f
CWCN   ctln  vss  30f
.ends pc_core
