.. ------------------------------------------------------------------------------
.. divider_1.rst           divider settling, attempt 1
.. ------------------------------------------------------------------------------

Divider settling, attempt 1
===========================

About 1 pF on the diode node of pc_divider, with the ripple filter unchanged.
The cap_cmim on the diode went from 38 um to 26 um a side (2.17 to 1.01 pF).

=============================================  ==========  ==========
Netlist                                        Ripple      Settling
=============================================  ==========  ==========
1.01 pF on the diode, 90 um MOS resistors      5.1%        30.7 us
1.01 pF on the diode, 150 um MOS resistors     2.6%        41.0 us
=============================================  ==========  ==========

Figures are from scratch runs of the divider bench deck at tt with the
changed netlist, read at the first crossing of 1.1 times the mean. Read on
the tail itself, outside the pulse edges, the settling was 69.6 us and
80.7 us. The filter passes no current at rest, so all of its capacitance is
discharged by the 3.9 nA of the diode. The record in full is in Design
failures, section 4.
