.. ------------------------------------------------------------------------------
.. divider_4.rst           divider settling, attempt 4
.. ------------------------------------------------------------------------------

Divider settling, attempt 4
===========================

A ripple filter whose resistance follows the follower's current. The gates of
XRM1 to XRM3 in pc_divider moved from vdd to filt, so that each device sees
the gate-source voltage of XF with its channel near buf. The devices were
resized from 0.3 um by 100 um to the sizes below.

===============================  ===========  ===========  ===========
Figure                           1 um, 1 um   5 um, 0.5 um 10 um, 0.5 um
===============================  ===========  ===========  ===========
tail, normal mode, tt            +2788%       +4.85%       +4.40%
ripple, tt                       47.7%        2.43%        4.46%
test settling, tt                10.0 us      2.19 us      2.19 us
normal settling, tt              205 us       24.8 us      24.1 us
ripple, tt at 0 C                49.2%        3.53%        5.93%
normal settling, tt at 0 C       205 us       23.4 us      23.5 us
normal settling, tt at 70 C      205 us       29.8 us      28.9 us
ripple, ff, 3.6 V, 0 C, bcs      (not run)    6.40%        (not run)
normal settling, same            (not run)    19.2 us      (not run)
test settling, ss, 3.0 V, 70 C   (not run)    2.64 us      (not run)
normal settling, same            (not run)    36.4 us      (not run)
===============================  ===========  ===========  ===========

Every figure is from a signoff sim of the divider bench with the changed
netlist on branch oprows, commit 45fe7ed, not kept. Test settling improved
at every place, since the filter runs 16 times faster in test mode. Normal
settling stayed near 24 us at tt for either size, which loses the row
divider_settle_normal at tt, so the change was not kept. The comparison with
attempt 3 is in Design failures, section 4.
