* ------------------------------------------------------------------------------
* pc_core2.spice           second gain stage with its two servo op-amps
* ------------------------------------------------------------------------------
* Each servo output and the injector gate it drives are separate ports, joined
* by name at the level above, so a bench can break either loop.
.subckt pc_core2 inp inn outp outn ctlp ctln servop servon vcm vcasn vcasp vbp
+                vtail vbn itail1 itail2 holdb vdd vss

XGAIN  inp inn outp outn ctlp ctln vcm vcasn vcasp vbp vtail vdd vss  pc_gain2
XSP    outp vcm servop itail1 vbn holdb vdd vss                       pc_servo
XSN    outn vcm servon itail2 vbn holdb vdd vss                       pc_servo

* ---- wire load estimates -------------------------------------------------------
* pc_servo's own estimates went when pc_core was drawn, so its inner nodes
* carry none here.
CWSP   servop vss  20f
CWSN   servon vss  20f
CWCP   ctlp   vss  10f
CWCN   ctln   vss  10f
.ends pc_core2
