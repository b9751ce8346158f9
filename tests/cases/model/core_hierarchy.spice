* ------------------------------------------------------------------------------
* core_hierarchy.spice     two-level core for the model's netlist walk
* ------------------------------------------------------------------------------
* Device sizes are placeholders; only the connections are read.
.subckt half in out ctl bias vdd vss
XM1  out   in    tail  vss   sg13_hv_nmos  w=1u  l=1u  ng=1
XM2  out   in    tail  vss   sg13_hv_nmos  w=1u  l=1u  ng=1
XL   out   bias  vdd   vdd   sg13_hv_pmos  w=1u  l=1u  ng=1
XI   out   ctl   s     s     sg13_hv_pmos  w=1u  l=1u  ng=1
XR   vdd   s     vss   rppd  w=1u  l=10u  b=0
.ends half

.subckt servo in ref out itail holdb vdd vss
XA   da    in    itail vss   sg13_hv_nmos  w=1u  l=1u  ng=1
XB   db    ref   itail vss   sg13_hv_nmos  w=1u  l=1u  ng=1
XC1  out   z     cap_cmim  w=10u  l=10u
XC2  out   z     cap_cmim  w=10u  l=10u
XS   out   holdb x     vdd   sg13_hv_pmos  w=1u  l=1u  ng=1
.ends servo

.subckt pc_core inp inn outp outn ctlp ctln servop servon vcm vcasn vcasp vbp
+               vtail vbn itail1 itail2 holdb vdd vss
XHP  inp  outn  ctln  vbp  vdd  vss  half
XHN  inn  outp  ctlp  vbp  vdd  vss  half
XSP  outp vcm   servop itail1 holdb vdd vss  servo
XSN  outn vcm   servon itail2 holdb vdd vss  servo
.ends pc_core
