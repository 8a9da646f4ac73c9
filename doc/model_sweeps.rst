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
     - 1646.72
     - 58.59
     - 1633.86
     - 59.64
     - 0.79
     - met
   * - 1
     - 2017.99
     - 63.76
     - 2001.05
     - 64.52
     - 0.85
     - met
   * - 1.5
     - 2321.28
     - 66.18
     - 2297.71
     - 66.84
     - 1.03
     - met
   * - 2
     - 2583.94
     - 67.69
     - 2553.05
     - 68.33
     - 1.21
     - met
   * - 2.5
     - 2816.19
     - 68.79
     - 2777.92
     - 69.44
     - 1.38
     - met
   * - 3
     - 3023.71
     - 69.68
     - 2978.41
     - 70.36
     - 1.52
     - met
   * - 3.5
     - 3210.24
     - 70.46
     - 3158.13
     - 71.16
     - 1.65
     - met
   * - 4
     - 3378.22
     - 71.82
     - 3319.67
     - 71.91
     - 1.76
     - met
   * - 4.5
     - 3529.69
     - 72.51
     - 3465.00
     - 72.62
     - 1.87
     - met
   * - 5
     - 3665.94
     - 73.19
     - 3595.60
     - 73.34
     - 1.96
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
     - 1638.75
     - 60.81
     - 1629.47
     - 61.51
     - 0.57
     - met
   * - 1
     - 2029.82
     - 65.63
     - 2012.63
     - 66.23
     - 0.85
     - met
   * - 1.5
     - 2340.62
     - 68.07
     - 2315.16
     - 68.67
     - 1.10
     - met
   * - 2
     - 2598.55
     - 69.81
     - 2565.38
     - 70.45
     - 1.29
     - met
   * - 2.5
     - 2815.18
     - 71.31
     - 2774.94
     - 71.98
     - 1.45
     - met
   * - 3
     - 2996.94
     - 73.31
     - 2950.34
     - 73.42
     - 1.58
     - met
   * - 3.5
     - 3147.90
     - 74.74
     - 3095.37
     - 74.87
     - 1.70
     - met
   * - 4
     - 3270.14
     - 76.22
     - 3212.23
     - 76.38
     - 1.80
     - met
   * - 4.5
     - 3364.02
     - 77.82
     - 3301.33
     - 77.99
     - 1.90
     - met
   * - 5
     - 3427.92
     - 79.57
     - 3361.23
     - 79.75
     - 1.98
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
     - 1639.03
     - 55.45
     - 1626.14
     - 56.64
     - 0.79
     - met
   * - 1
     - 1974.41
     - 61.33
     - 1959.11
     - 62.16
     - 0.78
     - met
   * - 1.5
     - 2247.39
     - 64.11
     - 2227.42
     - 64.81
     - 0.90
     - met
   * - 2
     - 2486.84
     - 65.82
     - 2461.05
     - 66.45
     - 1.05
     - met
   * - 2.5
     - 2702.37
     - 67.01
     - 2670.53
     - 67.63
     - 1.19
     - met
   * - 3
     - 2899.09
     - 67.91
     - 2860.76
     - 68.53
     - 1.34
     - met
   * - 3.5
     - 3079.90
     - 68.64
     - 3035.23
     - 69.28
     - 1.47
     - met
   * - 4
     - 3246.87
     - 69.26
     - 3196.14
     - 69.92
     - 1.59
     - met
   * - 4.5
     - 3401.63
     - 69.80
     - 3345.10
     - 70.50
     - 1.69
     - met
   * - 5
     - 3545.33
     - 70.98
     - 3483.04
     - 71.02
     - 1.79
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
     - 136.7
     - 136.0
     - 3319
     - 334
     - 176
     - met
   * - tt
     - 5
     - 114.4
     - 114.3
     - 3319
     - 334
     - 169
     - met
   * - ss_cold
     - 0.5
     - 120.9
     - 120.4
     - 3062
     - 309
     - 165
     - met
   * - ss_cold
     - 5
     - 98.0
     - 97.9
     - 3061
     - 309
     - 154
     - met
   * - ff_hot
     - 0.5
     - 155.9
     - 155.2
     - 3596
     - 358
     - 187
     - met
   * - ff_hot
     - 5
     - 131.7
     - 131.6
     - 3596
     - 358
     - 182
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
     - 66.2
     - 26.2
     - 6.8
     - -1.5
     - 23.7
     - 46.19
     - -1.22
   * - tt
     - 5
     - 65.8
     - 25.8
     - 6.5
     - -1.1
     - 8.1
     - 45.55
     - -1.16
   * - ss_cold
     - 0.5
     - 64.7
     - 24.7
     - 5.6
     - -1.2
     - 23.3
     - 44.68
     - -0.94
   * - ss_cold
     - 5
     - 63.6
     - 23.7
     - 4.8
     - -1.0
     - 8.0
     - 42.93
     - -1.60
   * - ff_hot
     - 0.5
     - 67.9
     - 27.9
     - 8.3
     - -1.9
     - 24.2
     - 47.93
     - -1.62
   * - ff_hot
     - 5
     - 67.7
     - 27.7
     - 8.2
     - -1.2
     - 8.8
     - 47.57
     - -1.16

Misses
------

No point misses a limit.
