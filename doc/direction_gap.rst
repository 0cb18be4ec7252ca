Direction record
================

Written by ``doc/direction_gap.py`` from the runs of ``signoff sim records/direction.toml direction --corner tt,slow_cold --samples 0 -j 2 --out build/direction``. Each code's phase is
given for every period of its seven-period window, from the output's rising and falling edges
against phase 0's source, and each node's level is its mean over that period (V). Tail B moves
into a code from below and tail A from above.

slow_cold
---------

.. list-table:: phase (deg), slow_cold
   :header-rows: 1

   * - period
     - 5 from below
     - 5 from above
     - 29 from below
     - 29 from above
     - gap, code 5
     - gap, code 29
   * - 1
     - 138.44
     - 161.11
     - 48.28
     - 70.92
     - -22.67
     - -22.64
   * - 2
     - 139.06
     - 161.35
     - 48.74
     - 71.37
     - -22.29
     - -22.62
   * - 3
     - 139.82
     - 161.42
     - 49.20
     - 71.49
     - -21.60
     - -22.29
   * - 4
     - 141.49
     - 159.75
     - 47.58
     - 65.70
     - -18.26
     - -18.12
   * - 5
     - 151.31
     - 150.55
     - 60.66
     - 60.11
     - +0.76
     - +0.55
   * - 6
     - 149.93
     - 148.84
     - 60.12
     - 58.78
     - +1.09
     - +1.34
   * - 7
     - 149.60
     - 149.36
     - 59.60
     - 59.33
     - +0.25
     - +0.27

.. list-table:: code 5 from below, slow_cold
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - -0.005
     - 1.710
     - -0.001
     - 0.797
     - 0.650
     - 0.578
     - 0.578
   * - 2
     - 0.362
     - 1.711
     - -0.002
     - 0.793
     - 0.651
     - 0.579
     - 0.583
   * - 3
     - 1.108
     - 1.716
     - 0.044
     - 0.775
     - 0.653
     - 0.580
     - 0.590
   * - 4
     - 1.676
     - 1.439
     - 0.324
     - 0.713
     - 0.655
     - 0.581
     - 0.608
   * - 5
     - 1.707
     - 0.044
     - 1.167
     - 0.672
     - 0.677
     - 0.588
     - 0.585
   * - 6
     - 1.710
     - 0.001
     - 1.666
     - 0.673
     - 0.679
     - 0.594
     - 0.591
   * - 7
     - 1.710
     - 0.000
     - 1.706
     - 0.674
     - 0.677
     - 0.595
     - 0.593

.. list-table:: code 5 from above, slow_cold
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - -0.005
     - 1.710
     - -0.001
     - 0.811
     - 0.648
     - 0.578
     - 0.578
   * - 2
     - 0.362
     - 1.711
     - -0.002
     - 0.807
     - 0.649
     - 0.582
     - 0.578
   * - 3
     - 1.109
     - 1.716
     - 0.044
     - 0.786
     - 0.652
     - 0.589
     - 0.579
   * - 4
     - 1.676
     - 1.440
     - 0.324
     - 0.716
     - 0.654
     - 0.607
     - 0.581
   * - 5
     - 1.707
     - 0.044
     - 1.167
     - 0.673
     - 0.676
     - 0.585
     - 0.587
   * - 6
     - 1.710
     - 0.001
     - 1.666
     - 0.675
     - 0.677
     - 0.591
     - 0.593
   * - 7
     - 1.710
     - 0.000
     - 1.706
     - 0.675
     - 0.675
     - 0.593
     - 0.594

.. list-table:: code 29 from below, slow_cold
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - -0.005
     - 1.710
     - -0.001
     - 0.811
     - 0.648
     - 0.577
     - 0.577
   * - 2
     - 0.344
     - 1.711
     - -0.004
     - 0.808
     - 0.649
     - 0.578
     - 0.582
   * - 3
     - 1.011
     - 1.716
     - 0.046
     - 0.784
     - 0.651
     - 0.579
     - 0.587
   * - 4
     - 1.661
     - 1.410
     - 0.331
     - 0.731
     - 0.654
     - 0.580
     - 0.603
   * - 5
     - 1.706
     - 0.038
     - 1.187
     - 0.672
     - 0.675
     - 0.587
     - 0.583
   * - 6
     - 1.710
     - 0.001
     - 1.668
     - 0.673
     - 0.677
     - 0.593
     - 0.590
   * - 7
     - 1.710
     - 0.000
     - 1.707
     - 0.674
     - 0.675
     - 0.594
     - 0.592

.. list-table:: code 29 from above, slow_cold
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - -0.005
     - 1.710
     - -0.001
     - 0.807
     - 0.648
     - 0.577
     - 0.578
   * - 2
     - 0.345
     - 1.711
     - -0.004
     - 0.805
     - 0.649
     - 0.582
     - 0.578
   * - 3
     - 1.012
     - 1.716
     - 0.046
     - 0.782
     - 0.651
     - 0.587
     - 0.579
   * - 4
     - 1.661
     - 1.410
     - 0.330
     - 0.730
     - 0.653
     - 0.603
     - 0.580
   * - 5
     - 1.706
     - 0.038
     - 1.187
     - 0.672
     - 0.675
     - 0.583
     - 0.587
   * - 6
     - 1.710
     - 0.001
     - 1.668
     - 0.673
     - 0.677
     - 0.590
     - 0.593
   * - 7
     - 1.710
     - 0.000
     - 1.707
     - 0.674
     - 0.675
     - 0.592
     - 0.594

tt
--

.. list-table:: phase (deg), tt
   :header-rows: 1

   * - period
     - 5 from below
     - 5 from above
     - 29 from below
     - 29 from above
     - gap, code 5
     - gap, code 29
   * - 1
     - 132.87
     - 155.34
     - 42.61
     - 65.25
     - -22.47
     - -22.65
   * - 2
     - 133.76
     - 155.64
     - 43.28
     - 65.49
     - -21.88
     - -22.20
   * - 3
     - 136.77
     - 155.57
     - 44.70
     - 63.67
     - -18.79
     - -18.98
   * - 4
     - 139.82
     - 145.55
     - 50.41
     - 57.90
     - -5.74
     - -7.49
   * - 5
     - 144.12
     - 144.39
     - 54.14
     - 52.51
     - -0.27
     - +1.63
   * - 6
     - 143.57
     - 142.99
     - 53.47
     - 53.17
     - +0.58
     - +0.30
   * - 7
     - 143.48
     - 143.45
     - 53.45
     - 53.42
     - +0.03
     - +0.02

.. list-table:: code 5 from below, tt
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - 0.015
     - 1.800
     - -0.001
     - 0.940
     - 0.772
     - 0.689
     - 0.690
   * - 2
     - 0.775
     - 1.801
     - 0.000
     - 0.915
     - 0.774
     - 0.690
     - 0.699
   * - 3
     - 1.734
     - 1.812
     - 0.093
     - 0.865
     - 0.783
     - 0.693
     - 0.731
   * - 4
     - 1.793
     - 0.969
     - 0.695
     - 0.807
     - 0.786
     - 0.696
     - 0.719
   * - 5
     - 1.800
     - 0.006
     - 1.659
     - 0.797
     - 0.804
     - 0.705
     - 0.702
   * - 6
     - 1.800
     - 0.000
     - 1.792
     - 0.798
     - 0.801
     - 0.707
     - 0.705
   * - 7
     - 1.800
     - 0.000
     - 1.799
     - 0.798
     - 0.801
     - 0.707
     - 0.705

.. list-table:: code 5 from above, tt
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - 0.015
     - 1.800
     - -0.001
     - 0.943
     - 0.770
     - 0.689
     - 0.688
   * - 2
     - 0.775
     - 1.801
     - 0.000
     - 0.918
     - 0.772
     - 0.698
     - 0.689
   * - 3
     - 1.734
     - 1.812
     - 0.093
     - 0.866
     - 0.781
     - 0.731
     - 0.692
   * - 4
     - 1.794
     - 0.970
     - 0.695
     - 0.808
     - 0.784
     - 0.719
     - 0.695
   * - 5
     - 1.800
     - 0.006
     - 1.659
     - 0.799
     - 0.802
     - 0.703
     - 0.704
   * - 6
     - 1.800
     - 0.000
     - 1.792
     - 0.800
     - 0.799
     - 0.706
     - 0.706
   * - 7
     - 1.800
     - 0.000
     - 1.799
     - 0.800
     - 0.799
     - 0.706
     - 0.706

.. list-table:: code 29 from below, tt
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - 0.014
     - 1.800
     - -0.002
     - 0.954
     - 0.770
     - 0.688
     - 0.688
   * - 2
     - 0.718
     - 1.801
     - -0.002
     - 0.926
     - 0.772
     - 0.689
     - 0.697
   * - 3
     - 1.714
     - 1.813
     - 0.099
     - 0.878
     - 0.780
     - 0.692
     - 0.728
   * - 4
     - 1.793
     - 0.943
     - 0.713
     - 0.807
     - 0.784
     - 0.694
     - 0.717
   * - 5
     - 1.800
     - 0.005
     - 1.666
     - 0.797
     - 0.802
     - 0.703
     - 0.702
   * - 6
     - 1.800
     - 0.000
     - 1.793
     - 0.798
     - 0.799
     - 0.706
     - 0.705
   * - 7
     - 1.800
     - 0.000
     - 1.799
     - 0.798
     - 0.799
     - 0.706
     - 0.705

.. list-table:: code 29 from above, tt
   :header-rows: 1

   * - period
     - new gate
     - old gate
     - old dummy gate
     - new emitter
     - old emitter
     - tail_a
     - tail_b
   * - 1
     - 0.014
     - 1.800
     - -0.002
     - 0.941
     - 0.770
     - 0.689
     - 0.688
   * - 2
     - 0.718
     - 1.801
     - -0.002
     - 0.916
     - 0.772
     - 0.697
     - 0.689
   * - 3
     - 1.715
     - 1.813
     - 0.099
     - 0.874
     - 0.780
     - 0.728
     - 0.692
   * - 4
     - 1.793
     - 0.943
     - 0.713
     - 0.807
     - 0.784
     - 0.717
     - 0.694
   * - 5
     - 1.800
     - 0.005
     - 1.667
     - 0.797
     - 0.802
     - 0.702
     - 0.703
   * - 6
     - 1.800
     - 0.000
     - 1.793
     - 0.798
     - 0.799
     - 0.705
     - 0.706
   * - 7
     - 1.800
     - 0.000
     - 1.799
     - 0.799
     - 0.799
     - 0.706
     - 0.706
