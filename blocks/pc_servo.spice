* ------------------------------------------------------------------------------
* pc_servo.spice           nanoamp servo integrator for one output
* ------------------------------------------------------------------------------
.subckt pc_servo in ref out itail vbn vdd vss

* ---- input pair ----------------------------------------------------------------
XMA    da    in     itail vss   sg13_hv_nmos  w=20u  l=5u  ng=2       $ weak inversion at 2 nA, 100 um2 for offset
XMB    db    ref    itail vss   sg13_hv_nmos  w=20u  l=5u  ng=2

* ---- loads, one quarter passed on ----------------------------------------------
* Each diode is four fingers and each copy one, so the output current is
* (ib - ia)/4 and gm and slew current are divided alike.
XMPA   da    da     vdd   vdd   sg13_hv_pmos  w=20u  l=5u  ng=4       $ 4 units of 5u/5u
XMPB   db    db     vdd   vdd   sg13_hv_pmos  w=20u  l=5u  ng=4
XMQA   y     da     vdd   vdd   sg13_hv_pmos  w=5u   l=5u  ng=1       $ 1 unit, ia/4
XMQB   x     db     vdd   vdd   sg13_hv_pmos  w=5u   l=5u  ng=1       $ 1 unit, ib/4
XMNY   y     y      vss   vss   sg13_hv_nmos  w=5u   l=5u  ng=1       $ 25 um2, 0.5 nA
XMNX   x     y      vss   vss   sg13_hv_nmos  w=5u   l=5u  ng=1

* ---- second stage --------------------------------------------------------------
XMP2   out   x      vdd   vdd   sg13_hv_pmos  w=10u  l=1u  ng=2       $ 2 uA, gm near 45 uS
XMN2   out   vbn    vss   vss   sg13_hv_nmos  w=4u   l=2u  ng=2       $ 2 units of the 1 uA bias diode

* ---- miller compensation -------------------------------------------------------
XCC    out   z      cap_cmim  w=115u  l=116u                       $ 20 pF
XRZ    z     x      vss   rppd  w=1u  l=154u  b=0                  $ 40 kOhm, about 1.7/gm2, zero in the left half plane
.ends pc_servo
