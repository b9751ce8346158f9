* ------------------------------------------------------------------------------
* pc_servo.spice           nanoamp servo integrator for one output
* ------------------------------------------------------------------------------
.subckt pc_servo in ref out itail vbn holdb vdd vss

* ---- input pair ----------------------------------------------------------------
XMA    da    in     itail vss   sg13_hv_nmos  w=20u  l=5u  ng=2       $ weak inversion at 2 nA, 100 um2 for offset
XMB    db    ref    itail vss   sg13_hv_nmos  w=20u  l=5u  ng=2

* ---- loads, one quarter passed on ----------------------------------------------
* Side a copies ia one to one into y, and the NMOS mirror passes a quarter on.
* Side b divides by four in its PMOS mirror. Every mirror node then carries
* 2 nA and has its pole near 55 kHz, for an offset sigma of about 2.6 mV.
XMPA   da    da     vdd   vdd   sg13_hv_pmos  w=7.5u  l=5u  ng=2      $ 2 units of 3.75u/5u, ia
XMPB   db    db     vdd   vdd   sg13_hv_pmos  w=12u   l=5u  ng=4      $ 4 units of 3u/5u, ib
XMQA   y     da     vdd   vdd   sg13_hv_pmos  w=7.5u  l=5u  ng=2      $ 1:1 copy, 37.5 um2 each for offset
XMQB   x     db     vdd   vdd   sg13_hv_pmos  w=3u    l=5u  ng=1      $ 1 unit, ib/4
XMNY   y     y      vss   vss   sg13_hv_nmos  w=16u   l=5u  ng=4      $ 4 units of 4u/5u, ia
XMNX   x     y      vss   vss   sg13_hv_nmos  w=4u    l=5u  ng=1      $ 1 unit, ia/4

* ---- second stage --------------------------------------------------------------
XMP2   out   x      vdd   vdd   sg13_hv_pmos  w=10u  l=1u  ng=2       $ 2 uA, gm near 29 uS
XMN2   out   vbn    vss   vss   sg13_hv_nmos  w=4u   l=2u  ng=2       $ 2 units of the 1 uA bias diode

* ---- miller compensation -------------------------------------------------------
* Rz sets the zero 1/(Cc (Rz - 1/gm2)) near 35 kHz, where it cancels most of
* the mirror nodes' lag at 20 kHz in normal mode. The zero does not move with
* the tail current, so a longer Rz costs reset-mode phase margin.
XCC    out   z      cap_cmim  w=115u  l=116u                       $ 20 pF
XRZ    z     x      vss   rppd  w=1u  l=1000u  b=0                 $ 260 kOhm, 1000 squares

* ---- integrator preset ---------------------------------------------------------
* Early in reset holdb closes XMS, which joins out to x and empties Cc through
* Rz. A railed or saturated integrator then starts from no charge and slews
* only the working charge of about 0.35 V once the window ends. The switch
* opens long before release, so it leaves no residual, and it is off in test
* and normal mode.
XMS    out   holdb  x     vdd   sg13_hv_pmos  w=1u     l=1u  ng=1   $ 22 kOhm at ss, 0 C, under a tenth of Rz
.ends pc_servo
