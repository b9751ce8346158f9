.. ------------------------------------------------------------------------------
.. divider_2.rst           divider settling, attempt 2
.. ------------------------------------------------------------------------------

Divider settling, attempt 2
===========================

The smallest passive chain on the diode node of pc_divider: no second
cap_cmim, and less capacitance on the diode.

=============================================  ==========  ==========
Netlist                                        Ripple      Settling
=============================================  ==========  ==========
1.01 pF on the diode, no second cap_cmim       6.8%        25.6 us
0.49 pF on the diode, 150 um MOS resistors     5.4%        30.7 us
=============================================  ==========  ==========

Figures are from scratch runs of the divider bench deck at tt with the
changed netlist, read at the first crossing of 1.1 times the mean (59 us and
60 us on the tail itself, outside the pulse edges). Less capacitance on the
diode makes each pulse a larger step, which the filter must then remove. No
passive chain met both rows. The record in full is in Design failures,
section 4.
