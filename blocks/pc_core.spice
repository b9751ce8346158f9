* ------------------------------------------------------------------------------
* pc_core.spice            gain stage with its two servo op-amps
* ------------------------------------------------------------------------------
* Each servo output and the injector gate it drives are separate ports, joined
* by name at the level above, so a bench can break either loop.
.subckt pc_core inp inn outp outn ctlp ctln servop servon vcm vcasn vcasp vbp
+               vtail vbn itail1 itail2 holdb vdd vss

XGAIN  inp inn outp outn ctlp ctln vcm vcasn vcasp vbp vtail vdd vss  pc_gain
XSP    outp vcm servop itail1 vbn holdb vdd vss                       pc_servo
XSN    outn vcm servon itail2 vbn holdb vdd vss                       pc_servo
.ends pc_core
