Input swing
===========

Each of the eight clock phases reaches Privane as a CML pair through 100 ohm and 30 fF of wire on each
side. In sign-off each side swings 200 mVpp with 40 ps edges. This record gives the smallest input at
which every row of the rotate bench still holds, so that you can budget the clock distribution.

How it was run
--------------

The rotate bench was run at tt without mismatch, with the input amplitude and edge set through ``--at``
and every other condition as in sign-off. ``make input-swing`` runs the sweep, at most two runs at once,
and writes this record from its tables::

    signoff sim signoff/privane.toml rotate --corner tt --samples 0 -j 2 --at amplitude=0.1,0.05,0.0375,0.025,0.02 --at edge=40p,60p,80p --out build/input_swing

The interpolator core is its extracted layout and the other blocks are their schematics, as in sign-off.
The bench's ``amplitude`` parameter is the peak of one side (0.1 V by default). The table gives it peak
to peak on each side, so the differential swing is twice that. The ``edge`` parameter is the linear edge
that the bench's tanh-shaped source stands in for. At 5 GHz this shape tends to a sine as the edge grows,
so its 10 to 90 % time falls short of 0.8 of the edge at 60 and 80 ps. The two read-back columns are
measured on phase 0 in each run's ``rotate.dat``, and they show that ``--at`` reached the deck.

The rows of the rotate bench and their limits are:

* ``rotation_tt``, ``rotate.codes_ok`` at least 32 codes
* ``rotation``, ``rotate.codes_ok`` at least 32 codes
* ``phase_error``, ``rotate.max_error_deg`` at most 4 deg
* ``swing``, ``rotate.swing_min_mvpp`` at least 300 mVpp
* ``swing_spread``, ``rotate.swing_spread_db`` at most 1 dB
* ``supply_current``, ``rotate.idd_ma`` at most 12 mA

The bench also fails a run in which any code's last two periods differ by more than 0.5 deg
(``settle_deg``). In sign-off the ``phase_error`` row is judged on mismatch samples. Here
``max_error_deg`` comes from the plain run alone, so this record does not show the mismatch margin at
small inputs.

Results
-------

=======================  =========  ================  ======================  ========  =============  ==============  ===============  ======  ==========  ===========
Amplitude a side (mVpp)  edge (ps)  Read back (mVpp)  Read back 10-90 % (ps)  codes_ok  max_error_deg  swing_min_mvpp  swing_spread_db  idd_ma  settle_deg  Rows failed
=======================  =========  ================  ======================  ========  =============  ==============  ===============  ======  ==========  ===========
200                      40         200               32.5                    32        0.32           403.3           0.030            6.55    0.10        none
100                      40         100               32.5                    32        0.55           386.3           0.135            6.56    0.12        none
75                       40         75                32.5                    32        0.49           360.9           0.290            6.56    0.12        none
50                       40         50                32.5                    32        0.39           301.3           0.584            6.56    0.11        none
40                       40         40                32.5                    32        0.34           261.3           0.739            6.56    0.11        swing
200                      60         200               42.7                    32        0.52           402.7           0.027            6.55    0.10        none
100                      60         100               42.7                    32        0.62           381.3           0.172            6.56    0.11        none
75                       60         75                42.7                    32        0.52           352.8           0.342            6.56    0.12        none
50                       60         50                42.7                    32        0.41           290.4           0.636            6.56    0.13        swing
40                       60         40                42.7                    32        0.36           250.2           0.784            6.56    0.13        swing
200                      80         200               48.9                    32        0.61           402.4           0.025            6.55    0.12        none
100                      80         100               48.9                    32        0.63           378.4           0.186            6.56    0.13        none
75                       80         75                48.9                    32        0.54           347.9           0.368            6.56    0.12        none
50                       80         50                48.9                    32        0.43           283.4           0.672            6.56    0.12        swing
40                       80         40                48.9                    32        0.38           242.9           0.821            6.56    0.12        swing
=======================  =========  ================  ======================  ========  =============  ==============  ===============  ======  ==========  ===========

With the 40 ps edge, every row holds down to 50 mVpp a side, and the swing row fails at 40 mVpp.
With the 60 ps edge, every row holds down to 75 mVpp a side, and the swing row fails at 50 mVpp.
With the 80 ps edge, every row holds down to 75 mVpp a side, and the swing row fails at 50 mVpp.

So every row of the rotate bench holds at tt for inputs of 75 mVpp a side (150 mVpp differential) or more, with each edge that was run (40, 60, 80 ps).

Only tt was run. The slow_cold and fast_hot corners and the mismatch samples were not run at reduced
input. The output swing has the least margin at slow_cold, so expect the swing row to fail there at a
larger input than at tt.
