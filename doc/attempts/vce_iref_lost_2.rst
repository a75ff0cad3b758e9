Lost reference, attempt 2: a follower-loss sense with a latch
=============================================================

Change
   One finger of the follower, gated from the pin with its source on vb1, was compared with a weak
   pull-up in pd_switch. When the follower's current stopped, the comparison set a latch that held the
   header off until pd or the pin sense cleared it.

Run
   ``stress_iref_lost`` at 2.625 V at typical and fast_hot, then the amplifier benches at every
   corner. Which cells were extracted in these runs was not recorded.

Result
   vccs was down within about 50 ns of the loss, and the worst device saw 1.27 V at typical and 1.28 V
   at fast_hot, which meets the row. The latch gave the macro's operating point a second solution at
   slow_cold, with the header held off, so the change was not kept.
