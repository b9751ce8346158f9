* ------------------------------------------------------------------------------
* pc_bias.spice            reference mirrors, cascode and vcm bias
* ------------------------------------------------------------------------------
.subckt pc_bias iref vcm vcasn vcasp vbp vtail vbn iout vdd vss

* ---- reference diode -----------------------------------------------------------
XMN0   iref  iref   vss   vss   sg13_hv_nmos  w=8u   l=8u  ng=1       $ 1 uA, long so its copy ignores VDS
XMN1   vcasp iref   vss   vss   sg13_hv_nmos  w=24u  l=8u  ng=3       $ 3 uA, long as its VDS is 1.5 V above XMN0's

* ---- pmos diode and cascode drop -----------------------------------------------
* The load fingers see IR1 of drain-source voltage, so R1 sets their headroom.
XMP1   vbp   vbp    vdd   vdd   sg13_hv_pmos  w=30u  l=2u  ng=3       $ 1 uA a finger, as the loads
XR1    vbp   vcasp  vss   rppd  w=1u  l=450u  b=0                  $ 117 kOhm, 0.35 V at 3 uA

* ---- nmos cascode bias ---------------------------------------------------------
XMP2   vcasn vbp    vdd   vdd   sg13_hv_pmos  w=30u  l=2u  ng=3       $ 3 uA
XR2    vcasn nc1    vss   rppd  w=1u  l=833u  b=0                  $ 217 kOhm, 0.65 V at 3 uA
XMN3   nc1   nc1    nc2   vss   sg13_hv_nmos  w=6u   l=2u  ng=3       $ stacked diodes, vcasn near 2.3 V at tt
XMN2   nc2   nc2    vss   vss   sg13_hv_nmos  w=6u   l=2u  ng=3

* ---- tail and servo second-stage diodes ----------------------------------------
* The gain-stage tail and the servo sinks copy these diodes in fingers.
* Each injector carries half the tail less its load, so the tail's reference
* sets the spread of the offset range. XMN5 is an array of nine units of the
* tail finger and XMP5 one of nine load fingers. A single 2u/2u unit has 3.5 mV
* of threshold sigma, about 4% of the tail at gm/ID 12.
XMP5   vtail vbp    vdd   vdd   sg13_hv_pmos  w=90u  l=2u  ng=9       $ 9 uA, nine load fingers
XMN5   vtail vtail  vss   vss   sg13_hv_nmos  w=18u  l=2u  ng=9       $ nine tail fingers, 1:10 to the 90 uA tail
XMP3   vbn   vbp    vdd   vdd   sg13_hv_pmos  w=10u  l=2u  ng=1       $ 1 uA
XMN4   vbn   vbn    vss   vss   sg13_hv_nmos  w=2u   l=2u  ng=1       $ unit diode for the servo sinks

* ---- cascoded 1 uA copy for the divider ----------------------------------------
XMP4   ncp   vbp    vdd   vdd   sg13_hv_pmos  w=10u  l=2u  ng=1       $ 1 uA, one load finger
XMP4C  iout  vcasp  ncp   ncp   sg13_hv_pmos  w=10u  l=1u  ng=1       $ keeps the steered node a few fF

* ---- vcm divider ---------------------------------------------------------------
* 0.6 vdd with 99 kOhm Thevenin resistance, 8 uA at 3.3 V.
XRT    vdd   vcm    vss   rppd  w=1u  l=635u  b=0                  $ 165 kOhm
XRB    vcm   vss    vss   rppd  w=1u  l=952u  b=0                  $ 247.5 kOhm
XCV    vcm   vss    cap_cmim  w=82u  l=82u                         $ 10 pF, pole near 160 kHz

* ---- wire load estimates -------------------------------------------------------
CWR    iref  vss  10f
CWT    vtail vss  20f
CWP    vbp   vss  20f
CWC    vcasp vss  20f
CWN    vcasn vss  20f
CWB    vbn   vss  10f
CWI    ncp   vss  5f
.ends pc_bias
