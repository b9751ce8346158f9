* ------------------------------------------------------------------------------
* purecouple_chain.spice   two servo-coupled stages for 80 dB, top level
* ------------------------------------------------------------------------------
.subckt purecouple_chain inp inn outp outn iref pulse vdd vdd_logic vss

* ---- biases --------------------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn icopy vdd vss                     pc_bias
XBIAS2 vbp vcasp vcm vcasn2 vtail2 icopy2 vdd vss                           pc_bias2

* ---- stage 1 and stage 2 -------------------------------------------------------
XCORE  inp inn o1p o1n ctl1p ctl1n ctl1p ctl1n vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 holdb vdd vss                                          pc_core
XCORE2 o1p o1n outp outn ctl2p ctl2n ctl2p ctl2n vcm vcasn2 vcasp vbp vtail2 vbn
+      itail3 itail4 holdb vdd vss                                          pc_core2

* ---- stage 1 load --------------------------------------------------------------
* Stage 1's reset loop needs the load that purecouple is rated with. Its phase
* margin with the 1 uA reset tail falls from 50 deg at 2 pF to 21 deg at 1 pF and
* below zero at 0.5 pF (loop bench at tt), and the chain, whose stage 2 and
* window load stage 1 with well under 1 pF, rang at 3.7 MHz in reset.
XCO1P  o1p    vss  cap_cmim  w=31.6u  l=31.6u                       $ 1.5 pF
XCO1N  o1n    vss  cap_cmim  w=31.6u  l=31.6u

* ---- servo tails ---------------------------------------------------------------
* Stage 2's tails pass the window, which holds its integrators while stage 1
* is out of range.
XDIV   icopy phi phib itail1 itail2 vdd vss                                 pc_divider
XDIV2  icopy2 phi phib idiv3 idiv4 vdd vss                                  pc_divider
XWIN   o1p o1n vcm idiv3 idiv4 itail3 itail4 vbp vdd vss                    pc_window

* ---- pulse and preset ----------------------------------------------------------
XLS    pulse phi phib vdd_logic vdd vss                                     pc_lshift
XRST   phi phib vbp holdb vdd vss                                           pc_reset

* ---- wire load estimates -------------------------------------------------------
* Stage 1's outputs run to stage 2 and the window, across the gap between the cores.
CWO1P  o1p    vss  60f
CWO1N  o1n    vss  60f
CWI    icopy  vss  20f
CWI2   icopy2 vss  20f
CWT1   itail1 vss  30f
CWT2   itail2 vss  30f
CWT3   itail3 vss  30f
CWT4   itail4 vss  30f
CWD3   idiv3  vss  20f
CWD4   idiv4  vss  20f
CWPH   phi    vss  40f
CWPB   phib   vss  40f
CWH    holdb  vss  60f
.ends purecouple_chain
