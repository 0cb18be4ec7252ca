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
     - 138.52
     - 161.07
     - 48.30
     - 70.93
     - -22.56
     - -22.63
   * - 2
     - 139.16
     - 161.43
     - 48.88
     - 71.26
     - -22.27
     - -22.38
   * - 3
     - 140.43
     - 162.08
     - 50.10
     - 72.27
     - -21.65
     - -22.17
   * - 4
     - 145.76
     - 153.18
     - 52.51
     - 62.81
     - -7.42
     - -10.30
   * - 5
     - 150.17
     - 150.81
     - 61.07
     - 58.96
     - -0.64
     - +2.11
   * - 6
     - 149.68
     - 148.96
     - 59.58
     - 58.99
     - +0.72
     - +0.59
   * - 7
     - 149.54
     - 149.46
     - 59.53
     - 59.43
     - +0.07
     - +0.09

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
     - 0.010
     - 1.710
     - -0.001
     - 0.796
     - 0.650
     - 0.578
     - 0.579
   * - 2
     - 0.543
     - 1.711
     - -0.001
     - 0.779
     - 0.651
     - 0.579
     - 0.585
   * - 3
     - 1.469
     - 1.718
     - 0.078
     - 0.765
     - 0.656
     - 0.581
     - 0.602
   * - 4
     - 1.698
     - 0.983
     - 0.518
     - 0.685
     - 0.660
     - 0.583
     - 0.602
   * - 5
     - 1.710
     - 0.006
     - 1.491
     - 0.672
     - 0.680
     - 0.591
     - 0.588
   * - 6
     - 1.710
     - 0.000
     - 1.697
     - 0.674
     - 0.677
     - 0.594
     - 0.592
   * - 7
     - 1.710
     - 0.000
     - 1.709
     - 0.674
     - 0.676
     - 0.594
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
     - 0.010
     - 1.710
     - -0.001
     - 0.804
     - 0.648
     - 0.578
     - 0.578
   * - 2
     - 0.543
     - 1.711
     - -0.001
     - 0.786
     - 0.650
     - 0.584
     - 0.578
   * - 3
     - 1.470
     - 1.718
     - 0.078
     - 0.770
     - 0.655
     - 0.601
     - 0.580
   * - 4
     - 1.698
     - 0.983
     - 0.518
     - 0.686
     - 0.658
     - 0.602
     - 0.582
   * - 5
     - 1.710
     - 0.006
     - 1.490
     - 0.674
     - 0.678
     - 0.588
     - 0.590
   * - 6
     - 1.710
     - 0.000
     - 1.697
     - 0.675
     - 0.676
     - 0.592
     - 0.594
   * - 7
     - 1.710
     - 0.000
     - 1.709
     - 0.676
     - 0.675
     - 0.594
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
     - 0.010
     - 1.710
     - -0.001
     - 0.810
     - 0.648
     - 0.577
     - 0.578
   * - 2
     - 0.539
     - 1.711
     - -0.001
     - 0.791
     - 0.650
     - 0.578
     - 0.583
   * - 3
     - 1.461
     - 1.718
     - 0.079
     - 0.775
     - 0.655
     - 0.580
     - 0.601
   * - 4
     - 1.698
     - 0.979
     - 0.520
     - 0.686
     - 0.658
     - 0.581
     - 0.602
   * - 5
     - 1.710
     - 0.005
     - 1.492
     - 0.673
     - 0.678
     - 0.590
     - 0.588
   * - 6
     - 1.710
     - 0.000
     - 1.698
     - 0.674
     - 0.676
     - 0.594
     - 0.592
   * - 7
     - 1.710
     - 0.000
     - 1.709
     - 0.674
     - 0.675
     - 0.594
     - 0.593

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
     - 0.010
     - 1.710
     - -0.001
     - 0.804
     - 0.648
     - 0.578
     - 0.578
   * - 2
     - 0.539
     - 1.711
     - -0.001
     - 0.787
     - 0.650
     - 0.584
     - 0.578
   * - 3
     - 1.461
     - 1.718
     - 0.079
     - 0.771
     - 0.654
     - 0.601
     - 0.580
   * - 4
     - 1.698
     - 0.979
     - 0.520
     - 0.686
     - 0.658
     - 0.601
     - 0.582
   * - 5
     - 1.710
     - 0.005
     - 1.492
     - 0.673
     - 0.678
     - 0.588
     - 0.590
   * - 6
     - 1.710
     - 0.000
     - 1.698
     - 0.674
     - 0.676
     - 0.592
     - 0.594
   * - 7
     - 1.710
     - 0.000
     - 1.709
     - 0.675
     - 0.675
     - 0.593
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
     - 133.03
     - 155.31
     - 42.63
     - 65.31
     - -22.28
     - -22.68
   * - 2
     - 134.11
     - 155.69
     - 43.77
     - 66.02
     - -21.58
     - -22.25
   * - 3
     - 138.57
     - 152.62
     - 47.15
     - 60.54
     - -14.05
     - -13.39
   * - 4
     - 142.63
     - 148.09
     - 50.25
     - 54.40
     - -5.46
     - -4.14
   * - 5
     - 143.58
     - 142.79
     - 53.85
     - 52.56
     - +0.78
     - +1.29
   * - 6
     - 143.50
     - 143.22
     - 53.42
     - 53.27
     - +0.28
     - +0.15
   * - 7
     - 143.44
     - 143.47
     - 53.43
     - 53.45
     - -0.03
     - -0.01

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
     - 0.072
     - 1.800
     - -0.001
     - 0.937
     - 0.772
     - 0.689
     - 0.691
   * - 2
     - 1.155
     - 1.802
     - 0.001
     - 0.911
     - 0.776
     - 0.691
     - 0.706
   * - 3
     - 1.782
     - 1.812
     - 0.147
     - 0.829
     - 0.786
     - 0.695
     - 0.742
   * - 4
     - 1.795
     - 0.536
     - 1.028
     - 0.802
     - 0.790
     - 0.697
     - 0.709
   * - 5
     - 1.800
     - 0.001
     - 1.755
     - 0.798
     - 0.803
     - 0.706
     - 0.704
   * - 6
     - 1.800
     - 0.000
     - 1.798
     - 0.798
     - 0.801
     - 0.707
     - 0.705
   * - 7
     - 1.800
     - 0.000
     - 1.800
     - 0.798
     - 0.800
     - 0.707
     - 0.706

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
     - 0.072
     - 1.800
     - -0.001
     - 0.937
     - 0.771
     - 0.690
     - 0.688
   * - 2
     - 1.155
     - 1.802
     - 0.001
     - 0.911
     - 0.774
     - 0.705
     - 0.690
   * - 3
     - 1.782
     - 1.812
     - 0.147
     - 0.830
     - 0.784
     - 0.741
     - 0.694
   * - 4
     - 1.795
     - 0.536
     - 1.028
     - 0.803
     - 0.789
     - 0.709
     - 0.696
   * - 5
     - 1.800
     - 0.001
     - 1.755
     - 0.799
     - 0.801
     - 0.704
     - 0.705
   * - 6
     - 1.800
     - 0.000
     - 1.798
     - 0.800
     - 0.799
     - 0.706
     - 0.706
   * - 7
     - 1.800
     - 0.000
     - 1.800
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
     - 0.071
     - 1.800
     - -0.001
     - 0.951
     - 0.771
     - 0.688
     - 0.689
   * - 2
     - 1.147
     - 1.802
     - 0.002
     - 0.922
     - 0.774
     - 0.690
     - 0.705
   * - 3
     - 1.782
     - 1.812
     - 0.148
     - 0.833
     - 0.784
     - 0.694
     - 0.741
   * - 4
     - 1.795
     - 0.533
     - 1.031
     - 0.803
     - 0.790
     - 0.697
     - 0.708
   * - 5
     - 1.800
     - 0.001
     - 1.755
     - 0.797
     - 0.801
     - 0.705
     - 0.703
   * - 6
     - 1.800
     - 0.000
     - 1.798
     - 0.798
     - 0.799
     - 0.706
     - 0.705
   * - 7
     - 1.800
     - 0.000
     - 1.800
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
     - 0.071
     - 1.800
     - -0.001
     - 0.935
     - 0.770
     - 0.690
     - 0.688
   * - 2
     - 1.147
     - 1.802
     - 0.002
     - 0.911
     - 0.774
     - 0.705
     - 0.690
   * - 3
     - 1.782
     - 1.812
     - 0.148
     - 0.831
     - 0.784
     - 0.741
     - 0.694
   * - 4
     - 1.795
     - 0.533
     - 1.031
     - 0.803
     - 0.789
     - 0.708
     - 0.696
   * - 5
     - 1.800
     - 0.001
     - 1.755
     - 0.798
     - 0.801
     - 0.703
     - 0.705
   * - 6
     - 1.800
     - 0.000
     - 1.798
     - 0.799
     - 0.799
     - 0.705
     - 0.706
   * - 7
     - 1.800
     - 0.000
     - 1.800
     - 0.799
     - 0.799
     - 0.706
     - 0.706
