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
     - 1103.45
     - 59.89
     - 1086.84
     - 60.61
     - 1.53
     - met
   * - 1
     - 1611.43
     - 64.10
     - 1596.85
     - 64.61
     - 0.91
     - met
   * - 1.5
     - 2016.93
     - 65.96
     - 1994.94
     - 66.38
     - 1.10
     - met
   * - 2
     - 2361.60
     - 67.06
     - 2328.14
     - 67.49
     - 1.44
     - met
   * - 2.5
     - 2663.37
     - 67.83
     - 2617.79
     - 68.32
     - 1.74
     - met
   * - 3
     - 2931.97
     - 68.42
     - 2874.74
     - 69.00
     - 1.99
     - met
   * - 3.5
     - 3173.51
     - 68.93
     - 3105.49
     - 69.60
     - 2.19
     - met
   * - 4
     - 3391.93
     - 69.40
     - 3314.24
     - 70.16
     - 2.34
     - met
   * - 4.5
     - 3590.26
     - 69.84
     - 3503.84
     - 70.69
     - 2.47
     - met
   * - 5
     - 3770.65
     - 70.29
     - 3676.44
     - 71.21
     - 2.56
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
     - 1179.16
     - 62.24
     - 1174.80
     - 62.70
     - 0.37
     - met
   * - 1
     - 1723.06
     - 65.69
     - 1707.44
     - 66.05
     - 0.91
     - met
   * - 1.5
     - 2144.65
     - 67.38
     - 2114.59
     - 67.81
     - 1.42
     - met
   * - 2
     - 2491.99
     - 68.57
     - 2447.93
     - 69.11
     - 1.80
     - met
   * - 2.5
     - 2782.64
     - 69.68
     - 2728.93
     - 70.25
     - 1.97
     - met
   * - 3
     - 3033.34
     - 70.66
     - 2968.86
     - 71.35
     - 2.17
     - met
   * - 3.5
     - 3248.08
     - 71.66
     - 3174.24
     - 72.44
     - 2.33
     - met
   * - 4
     - 3431.14
     - 72.71
     - 3349.44
     - 73.58
     - 2.44
     - met
   * - 4.5
     - 3585.20
     - 73.83
     - 3496.87
     - 74.77
     - 2.53
     - met
   * - 5
     - 3711.74
     - 75.06
     - 3618.15
     - 76.05
     - 2.59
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
     - 1013.85
     - 55.86
     - 974.96
     - 56.45
     - 3.99
     - met
   * - 1
     - 1464.70
     - 61.48
     - 1432.63
     - 62.16
     - 2.24
     - met
   * - 1.5
     - 1831.01
     - 63.95
     - 1798.49
     - 64.54
     - 1.81
     - met
   * - 2
     - 2146.70
     - 65.39
     - 2109.88
     - 65.93
     - 1.75
     - met
   * - 2.5
     - 2427.26
     - 66.35
     - 2384.00
     - 66.87
     - 1.81
     - met
   * - 3
     - 2681.06
     - 67.04
     - 2630.34
     - 67.59
     - 1.93
     - met
   * - 3.5
     - 2913.27
     - 67.58
     - 2854.72
     - 68.17
     - 2.05
     - met
   * - 4
     - 3127.25
     - 68.01
     - 3060.91
     - 68.65
     - 2.17
     - met
   * - 4.5
     - 3325.64
     - 68.39
     - 3251.62
     - 69.09
     - 2.28
     - met
   * - 5
     - 3510.06
     - 68.73
     - 3428.76
     - 69.49
     - 2.37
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
     - 125.5
     - 125.3
     - 3259
     - 331
     - 173
     - met
   * - tt
     - 5
     - 110.7
     - 110.9
     - 3259
     - 331
     - 169
     - met
   * - ss_cold
     - 0.5
     - 108.8
     - 108.8
     - 3008
     - 307
     - 159
     - met
   * - ss_cold
     - 5
     - 95.8
     - 96.6
     - 3008
     - 307
     - 154
     - met
   * - ff_hot
     - 0.5
     - 147.9
     - 148.6
     - 3526
     - 355
     - 186
     - met
   * - ff_hot
     - 5
     - 127.0
     - 127.0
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
     - 65.9
     - 25.9
     - 6.4
     - -1.2
     - 28.5
     - 45.96
     - -0.99
   * - tt
     - 5
     - 65.6
     - 25.6
     - 6.3
     - -1.3
     - 7.7
     - 45.52
     - -1.41
   * - ss_cold
     - 0.5
     - 64.4
     - 24.4
     - 5.2
     - -1.0
     - 27.3
     - 44.45
     - -0.81
   * - ss_cold
     - 5
     - 63.6
     - 23.7
     - 4.8
     - -1.2
     - 7.3
     - 43.35
     - -1.68
   * - ff_hot
     - 0.5
     - 67.6
     - 27.6
     - 7.8
     - -1.6
     - 30.0
     - 47.68
     - -1.18
   * - ff_hot
     - 5
     - 67.4
     - 27.4
     - 7.9
     - -1.5
     - 8.7
     - 47.42
     - -1.48

Misses
------

No point misses a limit.
