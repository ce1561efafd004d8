Recorded closed-loop runs
=========================

These runs stay outside CI, because each takes longer than the sign-off budget allows. Every figure is
from the schematic (no layout is drawn), simulated in ngspice with the logic in d_cosim where the logic
acts.

Time step at ff
---------------

The lock bench runs its closed loop at a 7 ps maximum step and its ten open-loop cycles at 5 ps. A step
longer than 5 ps is used only where a run at ff reads within 2 ps of the 5 ps figure. The open-loop
check at ff, 600 MHz, code 105 with no vernier unit (``CORNER=ff python3 bench/lock.py --open-code 105
--step-ps 5``, then ``--step-ps 7``):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - 0-to-360 error
     - CPU
   * - 5 ps
     - 19.66 ps
     - 345 s
   * - 7 ps
     - 18.23 ps
     - 254 s

The two read 1.43 ps apart. The earlier record at ff, code 107, read 9.00, 7.90 and 7.62 ps at 5, 2.5
and 1.25 ps, so halving the step below 5 ps moves the frozen error by about 1.1 ps and then 0.3 ps.
