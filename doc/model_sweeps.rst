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
     - 1158.83
     - 60.81
     - 1151.37
     - 61.52
     - 0.65
     - met
   * - 1
     - 1600.53
     - 65.26
     - 1592.35
     - 65.76
     - 0.51
     - met
   * - 1.5
     - 1956.80
     - 67.30
     - 1944.13
     - 67.68
     - 0.65
     - met
   * - 2
     - 2260.85
     - 68.54
     - 2241.71
     - 68.90
     - 0.85
     - met
   * - 2.5
     - 2527.60
     - 69.43
     - 2500.98
     - 69.79
     - 1.06
     - met
   * - 3
     - 2765.33
     - 70.14
     - 2730.94
     - 70.52
     - 1.26
     - met
   * - 3.5
     - 2979.29
     - 70.75
     - 2937.38
     - 71.17
     - 1.43
     - met
   * - 4
     - 3172.99
     - 71.31
     - 3123.89
     - 71.77
     - 1.57
     - met
   * - 4.5
     - 3349.04
     - 71.85
     - 3293.04
     - 72.34
     - 1.70
     - met
   * - 5
     - 3509.17
     - 73.03
     - 3446.80
     - 72.91
     - 1.81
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
     - 1205.92
     - 63.22
     - 1204.13
     - 63.67
     - 0.15
     - met
   * - 1
     - 1679.01
     - 67.04
     - 1672.33
     - 67.34
     - 0.40
     - met
   * - 1.5
     - 2048.66
     - 68.95
     - 2033.93
     - 69.24
     - 0.72
     - met
   * - 2
     - 2353.77
     - 70.32
     - 2330.54
     - 70.65
     - 1.00
     - met
   * - 2.5
     - 2611.61
     - 71.49
     - 2580.25
     - 71.87
     - 1.22
     - met
   * - 3
     - 2831.74
     - 72.61
     - 2792.91
     - 73.04
     - 1.39
     - met
   * - 3.5
     - 3020.02
     - 73.73
     - 2974.30
     - 74.21
     - 1.54
     - met
   * - 4
     - 3180.14
     - 75.48
     - 3128.06
     - 75.42
     - 1.66
     - met
   * - 4.5
     - 3314.52
     - 76.72
     - 3256.49
     - 76.69
     - 1.78
     - met
   * - 5
     - 3424.12
     - 78.06
     - 3360.85
     - 78.06
     - 1.88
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
     - 1102.57
     - 57.10
     - 1094.61
     - 57.90
     - 0.73
     - met
   * - 1
     - 1493.00
     - 62.64
     - 1485.78
     - 63.21
     - 0.49
     - met
   * - 1.5
     - 1813.95
     - 65.22
     - 1804.45
     - 65.65
     - 0.53
     - met
   * - 2
     - 2092.28
     - 66.77
     - 2078.58
     - 67.12
     - 0.66
     - met
   * - 2.5
     - 2340.40
     - 67.82
     - 2321.14
     - 68.15
     - 0.83
     - met
   * - 3
     - 2565.07
     - 68.60
     - 2539.67
     - 68.93
     - 1.00
     - met
   * - 3.5
     - 2770.72
     - 69.22
     - 2738.80
     - 69.55
     - 1.17
     - met
   * - 4
     - 2960.35
     - 69.73
     - 2921.90
     - 70.09
     - 1.32
     - met
   * - 4.5
     - 3136.10
     - 70.18
     - 3091.21
     - 70.57
     - 1.45
     - met
   * - 5
     - 3299.63
     - 70.58
     - 3248.47
     - 71.00
     - 1.57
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
     - 127.5
     - 127.3
     - 3319
     - 334
     - 173
     - met
   * - tt
     - 5
     - 111.8
     - 111.5
     - 3319
     - 334
     - 168
     - met
   * - ss_cold
     - 0.5
     - 111.3
     - 111.2
     - 3062
     - 309
     - 160
     - met
   * - ss_cold
     - 5
     - 96.5
     - 96.3
     - 3061
     - 309
     - 153
     - met
   * - ff_hot
     - 0.5
     - 148.4
     - 148.0
     - 3596
     - 358
     - 185
     - met
   * - ff_hot
     - 5
     - 128.3
     - 127.9
     - 3596
     - 358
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
     - 66.2
     - 26.2
     - 6.7
     - -1.0
     - 27.6
     - 46.17
     - -0.78
   * - tt
     - 5
     - 65.8
     - 25.8
     - 6.6
     - -1.1
     - 8.7
     - 45.61
     - -1.19
   * - ss_cold
     - 0.5
     - 64.7
     - 24.7
     - 5.5
     - -0.7
     - 26.7
     - 44.65
     - -0.55
   * - ss_cold
     - 5
     - 63.8
     - 23.8
     - 5.0
     - -1.0
     - 8.3
     - 43.19
     - -1.51
   * - ff_hot
     - 0.5
     - 67.9
     - 27.9
     - 8.2
     - -1.4
     - 28.7
     - 47.91
     - -1.15
   * - ff_hot
     - 5
     - 67.7
     - 27.7
     - 8.2
     - -1.2
     - 9.5
     - 47.59
     - -1.22

Misses
------

No point misses a limit.
