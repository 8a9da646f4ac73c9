Loop model sweeps
=================

These figures come from the loop model (``model/ldo_model.py``), whose parameters the model bench
takes from block simulations at each corner and load. ``make model-sweeps`` made them: it runs
``model/sweeps.py``, which simulates the model bench at ten loads from 0.5 to 5 mA at each corner
(ldo_core extracted, VIN at the corner's own value), and then ``model/record.py``, which wrote this
file from the CSV files in build/model/sweeps. It is not edited by hand. The transistor columns
come from the same bench's transistor loop on the extracted core: the loop gain by Tian's method
at VOUT, a .noise of VOUT and a .ac from VIN. The spectra are the model's alone.

Phase margin and UGF over load
------------------------------

A point misses when the model's phase margin is under 50 deg or the model's UGF is more
than 15 % off the transistors'.

tt
~~

.. list-table::
   :header-rows: 1

   * - Load, mA
     - UGF, kHz (model)
     - PM, deg (model)
     - UGF, kHz (transistors)
     - PM, deg (transistors)
     - UGF error, %
     - Status
   * - 0.5
     - 1119.88
     - 60.06
     - 1111.20
     - 60.73
     - 0.78
     - met
   * - 1
     - 1635.90
     - 64.23
     - 1624.55
     - 64.67
     - 0.70
     - met
   * - 1.5
     - 2048.06
     - 66.05
     - 2029.53
     - 66.41
     - 0.91
     - met
   * - 2
     - 2398.66
     - 67.13
     - 2370.76
     - 67.50
     - 1.18
     - met
   * - 2.5
     - 2706.03
     - 67.89
     - 2668.02
     - 68.30
     - 1.42
     - met
   * - 3
     - 2980.12
     - 68.49
     - 2932.04
     - 68.95
     - 1.64
     - met
   * - 3.5
     - 3226.96
     - 69.00
     - 3169.55
     - 69.53
     - 1.81
     - met
   * - 4
     - 3450.81
     - 69.47
     - 3384.41
     - 70.06
     - 1.96
     - met
   * - 4.5
     - 3654.58
     - 69.92
     - 3579.86
     - 70.58
     - 2.09
     - met
   * - 5
     - 3840.42
     - 70.38
     - 3758.09
     - 71.09
     - 2.19
     - met

ss_cold
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Load, mA
     - UGF, kHz (model)
     - PM, deg (model)
     - UGF, kHz (transistors)
     - PM, deg (transistors)
     - UGF error, %
     - Status
   * - 0.5
     - 1195.33
     - 62.38
     - 1191.51
     - 62.81
     - 0.32
     - met
   * - 1
     - 1745.09
     - 65.86
     - 1735.85
     - 66.08
     - 0.53
     - met
   * - 1.5
     - 2101.71
     - 66.39
     - 2153.10
     - 67.79
     - -2.39
     - met
   * - 2
     - 2526.73
     - 68.73
     - 2495.40
     - 69.07
     - 1.26
     - met
   * - 2.5
     - 2826.08
     - 69.76
     - 2784.30
     - 70.18
     - 1.50
     - met
   * - 3
     - 3082.51
     - 70.74
     - 3031.12
     - 71.24
     - 1.70
     - met
   * - 3.5
     - 3302.93
     - 71.75
     - 3243.01
     - 72.31
     - 1.85
     - met
   * - 4
     - 3491.73
     - 72.81
     - 3423.78
     - 73.42
     - 1.98
     - met
   * - 4.5
     - 3651.63
     - 74.64
     - 3576.77
     - 74.60
     - 2.09
     - met
   * - 5
     - 3784.07
     - 75.87
     - 3702.61
     - 75.87
     - 2.20
     - met

ff_hot
~~~~~~

.. list-table::
   :header-rows: 1

   * - Load, mA
     - UGF, kHz (model)
     - PM, deg (model)
     - UGF, kHz (transistors)
     - PM, deg (transistors)
     - UGF error, %
     - Status
   * - 0.5
     - 1035.94
     - 56.27
     - 1027.09
     - 57.01
     - 0.86
     - met
   * - 1
     - 1494.35
     - 61.75
     - 1484.79
     - 62.25
     - 0.64
     - met
   * - 1.5
     - 1867.12
     - 64.16
     - 1853.33
     - 64.53
     - 0.74
     - met
   * - 2
     - 2188.70
     - 65.57
     - 2168.23
     - 65.89
     - 0.94
     - met
   * - 2.5
     - 2474.55
     - 66.50
     - 2446.10
     - 66.82
     - 1.16
     - met
   * - 3
     - 2733.23
     - 67.17
     - 2696.25
     - 67.53
     - 1.37
     - met
   * - 3.5
     - 2969.94
     - 67.69
     - 2924.32
     - 68.10
     - 1.56
     - met
   * - 4
     - 3188.19
     - 68.12
     - 3134.25
     - 68.58
     - 1.72
     - met
   * - 4.5
     - 3390.63
     - 68.49
     - 3328.58
     - 69.01
     - 1.86
     - met
   * - 5
     - 3579.05
     - 68.82
     - 3509.25
     - 69.39
     - 1.99
     - met

Output noise
------------

The model's output noise is the EA's input-referred noise and stage 2's noise current at the gate,
each from a .noise run of the blocks, and the divider's thermal noise, integrated from 10 Hz to
1 MHz. The specification's stretch limit is 250 uVrms at the typical corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load, mA
     - Noise, uVrms (model)
     - Noise, uVrms (transistors)
     - nV/rtHz at 10 Hz
     - nV/rtHz at 1 kHz
     - nV/rtHz at 100 kHz
     - Status
   * - tt
     - 0.5
     - 124.8
     - 124.5
     - 3259
     - 331
     - 172
     - met
   * - tt
     - 5
     - 109.9
     - 109.5
     - 3259
     - 331
     - 168
     - met
   * - ss_cold
     - 0.5
     - 108.3
     - 108.4
     - 3008
     - 307
     - 159
     - met
   * - ss_cold
     - 5
     - 95.0
     - 94.7
     - 3008
     - 307
     - 153
     - met
   * - ff_hot
     - 0.5
     - 146.0
     - 145.4
     - 3526
     - 355
     - 185
     - met
   * - ff_hot
     - 5
     - 126.3
     - 125.7
     - 3526
     - 355
     - 181
     - met

Supply rejection
----------------

VIN reaches the output through the pass device, into the gate through stage 2's input device
and the gate's replica and pull-up, and into n1 through the stage-1 mirror, each measured as a
held node's current per volt of VIN. The specification sets no limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load, mA
     - PSRR at 100 Hz, dB
     - PSRR at 10 kHz, dB
     - PSRR at 100 kHz, dB
     - PSRR at 1 MHz, dB
     - PSRR at 10 MHz, dB
     - PSRR at 1 kHz, dB (transistors)
     - PSRR at 1 MHz, dB (transistors)
   * - tt
     - 0.5
     - 66.0
     - 26.0
     - 6.5
     - -1.1
     - 28.4
     - 46.00
     - -0.91
   * - tt
     - 5
     - 65.7
     - 25.7
     - 6.5
     - -1.1
     - 7.6
     - 45.52
     - -1.26
   * - ss_cold
     - 0.5
     - 64.5
     - 24.6
     - 5.4
     - -0.9
     - 27.2
     - 44.50
     - -0.72
   * - ss_cold
     - 5
     - 63.8
     - 23.8
     - 5.0
     - -1.0
     - 7.3
     - 43.21
     - -1.53
   * - ff_hot
     - 0.5
     - 67.8
     - 27.8
     - 8.0
     - -1.4
     - 29.9
     - 47.73
     - -1.18
   * - ff_hot
     - 5
     - 67.6
     - 27.6
     - 8.1
     - -1.3
     - 8.6
     - 47.46
     - -1.31

Misses
------

No point misses a limit.
