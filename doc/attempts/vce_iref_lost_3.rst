Lost reference, attempt 3: the same sense with a charged hold
=============================================================

Change
   The latch of attempt 2 was replaced by a hold on 97 fF, charged by the sense and discharged slowly,
   so that the operating point has one solution.

Run
   ``stress_iref_lost`` at 2.625 V at typical (netlist not recorded), then ``sparam``, ``noise``, ``power`` and ``bias_loop``
   at every corner with the gain cell and bias mirror extracted.

Result
   The row was met as before (1.27 V at typical), but the operating point of ``sparam``, ``noise``,
   ``power`` and ``bias_loop`` failed at typical and fast_hot, with the npn13G2 self-heating model
   returning NaN at the first iteration. Taking out the sense's pull-up alone made it converge, and a
   stronger hold discharge or other solver options did not, so the sense and the hold were removed.
