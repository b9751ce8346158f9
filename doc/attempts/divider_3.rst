.. ------------------------------------------------------------------------------
.. divider_3.rst           divider settling, attempt 3
.. ------------------------------------------------------------------------------

Divider settling, attempt 3
===========================

A source follower (XF, with the diode XS at its source) between the averaging
node filt and the gates of XMD, the ripple filter and the tail mirrors. The
pulses land on 0.38 pF and the drain of XMD only, and the follower charges the
ripple filter (100 um MOS resistors, 0.73 pF). This is the netlist of
pc_divider as kept.

=============================  ==========  ==========  ==========  ==========
Place                          Ripple      Test        Normal      Source
=============================  ==========  ==========  ==========  ==========
tt                             3.82%       14.5 us     18.3 us     (a)
tt at 0 C                      4.79%       13.4 us     26.6 us     (a)
tt at 70 C                     2.68%       16.2 us     20.8 us     (a)
ff, 3.6 V, 0 C, bcs            6.85%       10.5 us     26.6 us     (b)
ss, 3.0 V, 70 C, wcs           1.78%       20.6 us     25.5 us     (b)
ss, 3.0 V, 0 C, bcs            4.23%       17.1 us     27.1 us     (b)
ff, 3.6 V, 70 C, wcs           2.94%       13.6 us     20.7 us     (b)
=============================  ==========  ==========  ==========  ==========

(a) signoff sim of the divider bench at tt on branch oprows, commit
45fe7ed. (b) make crossings on commit 3c5eeff. The limits are 5% of ripple and
20 us of settling to within 10% after reset release. The MOS resistors of the
ripple filter change several-fold over process and temperature, while the
window between the two limits is about 15% wide at tt.
