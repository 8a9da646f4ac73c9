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
     - 1133.14
     - 60.87
     - 1126.12
     - 61.65
     - 0.62
     - met
   * - 1
     - 1662.05
     - 65.01
     - 1654.43
     - 65.57
     - 0.46
     - met
   * - 1.5
     - 2087.13
     - 66.73
     - 2074.14
     - 67.17
     - 0.63
     - met
   * - 2
     - 2449.38
     - 67.69
     - 2428.22
     - 68.10
     - 0.87
     - met
   * - 2.5
     - 2766.82
     - 68.34
     - 2736.41
     - 68.77
     - 1.11
     - met
   * - 3
     - 3049.49
     - 68.83
     - 3009.72
     - 69.31
     - 1.32
     - met
   * - 3.5
     - 3303.69
     - 69.26
     - 3254.61
     - 69.78
     - 1.51
     - met
   * - 4
     - 3533.87
     - 69.66
     - 3475.92
     - 70.24
     - 1.67
     - met
   * - 4.5
     - 3743.08
     - 70.06
     - 3676.73
     - 70.68
     - 1.80
     - met
   * - 5
     - 3933.71
     - 70.47
     - 3859.43
     - 71.14
     - 1.92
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
     - 1207.80
     - 63.22
     - 1208.42
     - 63.68
     - -0.05
     - met
   * - 1
     - 1773.79
     - 66.59
     - 1769.04
     - 66.88
     - 0.27
     - met
   * - 1.5
     - 2215.15
     - 68.13
     - 2200.68
     - 68.42
     - 0.66
     - met
   * - 2
     - 2579.51
     - 69.19
     - 2554.54
     - 69.54
     - 0.98
     - met
   * - 2.5
     - 2887.65
     - 70.10
     - 2852.61
     - 70.52
     - 1.23
     - met
   * - 3
     - 3151.20
     - 71.00
     - 3106.70
     - 71.48
     - 1.43
     - met
   * - 3.5
     - 3377.38
     - 71.93
     - 3324.24
     - 72.47
     - 1.60
     - met
   * - 4
     - 3570.92
     - 72.93
     - 3509.66
     - 73.51
     - 1.75
     - met
   * - 4.5
     - 3734.63
     - 74.72
     - 3665.94
     - 74.63
     - 1.87
     - met
   * - 5
     - 3870.36
     - 75.90
     - 3794.82
     - 75.85
     - 1.99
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
     - 1047.09
     - 57.07
     - 1039.44
     - 57.91
     - 0.74
     - met
   * - 1
     - 1515.62
     - 62.60
     - 1509.02
     - 63.22
     - 0.44
     - met
   * - 1.5
     - 1899.86
     - 64.96
     - 1890.71
     - 65.46
     - 0.48
     - met
   * - 2
     - 2232.56
     - 66.28
     - 2218.25
     - 66.70
     - 0.65
     - met
   * - 2.5
     - 2528.70
     - 67.11
     - 2507.66
     - 67.51
     - 0.84
     - met
   * - 3
     - 2796.65
     - 67.69
     - 2767.84
     - 68.09
     - 1.04
     - met
   * - 3.5
     - 3041.68
     - 68.12
     - 3004.90
     - 68.56
     - 1.22
     - met
   * - 4
     - 3267.35
     - 68.47
     - 3222.43
     - 68.94
     - 1.39
     - met
   * - 4.5
     - 3476.28
     - 68.77
     - 3423.48
     - 69.28
     - 1.54
     - met
   * - 5
     - 3670.71
     - 69.04
     - 3610.14
     - 69.59
     - 1.68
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
     - 125.3
     - 124.9
     - 3259
     - 331
     - 173
     - met
   * - tt
     - 5
     - 110.4
     - 110.0
     - 3259
     - 331
     - 168
     - met
   * - ss_cold
     - 0.5
     - 108.8
     - 108.7
     - 3008
     - 307
     - 160
     - met
   * - ss_cold
     - 5
     - 95.4
     - 95.0
     - 3008
     - 307
     - 153
     - met
   * - ff_hot
     - 0.5
     - 146.7
     - 146.0
     - 3526
     - 355
     - 185
     - met
   * - ff_hot
     - 5
     - 126.9
     - 126.3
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
     - 66.2
     - 26.2
     - 6.7
     - -1.0
     - 27.9
     - 46.18
     - -0.79
   * - tt
     - 5
     - 65.9
     - 25.9
     - 6.6
     - -1.1
     - 7.4
     - 45.69
     - -1.19
   * - ss_cold
     - 0.5
     - 64.7
     - 24.7
     - 5.5
     - -0.8
     - 26.8
     - 44.66
     - -0.63
   * - ss_cold
     - 5
     - 63.9
     - 23.9
     - 5.1
     - -1.0
     - 7.2
     - 43.37
     - -1.47
   * - ff_hot
     - 0.5
     - 67.9
     - 27.9
     - 8.2
     - -1.3
     - 29.4
     - 47.91
     - -1.06
   * - ff_hot
     - 5
     - 67.7
     - 27.8
     - 8.2
     - -1.3
     - 8.4
     - 47.64
     - -1.23

Misses
------

No point misses a limit.
