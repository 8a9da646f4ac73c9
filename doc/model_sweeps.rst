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
     - 1157.30
     - 60.98
     - 1149.43
     - 61.72
     - 0.68
     - met
   * - 1
     - 1598.83
     - 65.47
     - 1590.57
     - 66.00
     - 0.52
     - met
   * - 1.5
     - 1955.52
     - 67.53
     - 1943.33
     - 67.95
     - 0.63
     - met
   * - 2
     - 2260.36
     - 68.78
     - 2242.36
     - 69.17
     - 0.80
     - met
   * - 2.5
     - 2528.10
     - 69.68
     - 2503.28
     - 70.05
     - 0.99
     - met
   * - 3
     - 2766.91
     - 70.38
     - 2734.87
     - 70.76
     - 1.17
     - met
   * - 3.5
     - 2981.95
     - 70.99
     - 2942.80
     - 71.39
     - 1.33
     - met
   * - 4
     - 3176.67
     - 71.54
     - 3130.62
     - 71.98
     - 1.47
     - met
   * - 4.5
     - 3353.68
     - 72.07
     - 3300.90
     - 72.53
     - 1.60
     - met
   * - 5
     - 3514.68
     - 73.24
     - 3455.59
     - 73.08
     - 1.71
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
     - 1203.28
     - 63.44
     - 1203.07
     - 63.88
     - 0.02
     - met
   * - 1
     - 1676.61
     - 67.32
     - 1672.11
     - 67.60
     - 0.27
     - met
   * - 1.5
     - 2047.44
     - 69.25
     - 2035.57
     - 69.50
     - 0.58
     - met
   * - 2
     - 2354.05
     - 70.62
     - 2334.16
     - 70.89
     - 0.85
     - met
   * - 2.5
     - 2613.40
     - 71.78
     - 2585.58
     - 72.09
     - 1.08
     - met
   * - 3
     - 2834.89
     - 72.88
     - 2799.63
     - 73.24
     - 1.26
     - met
   * - 3.5
     - 3024.32
     - 73.99
     - 2982.08
     - 74.38
     - 1.42
     - met
   * - 4
     - 3185.36
     - 75.72
     - 3136.61
     - 75.57
     - 1.55
     - met
   * - 4.5
     - 3320.45
     - 76.94
     - 3265.56
     - 76.82
     - 1.68
     - met
   * - 5
     - 3430.54
     - 78.27
     - 3370.20
     - 78.18
     - 1.79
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
     - 1101.34
     - 57.24
     - 1092.69
     - 58.06
     - 0.79
     - met
   * - 1
     - 1491.35
     - 62.81
     - 1483.70
     - 63.40
     - 0.52
     - met
   * - 1.5
     - 1812.32
     - 65.41
     - 1802.72
     - 65.88
     - 0.53
     - met
   * - 2
     - 2090.95
     - 66.97
     - 2077.60
     - 67.36
     - 0.64
     - met
   * - 2.5
     - 2339.59
     - 68.04
     - 2321.22
     - 68.39
     - 0.79
     - met
   * - 3
     - 2564.91
     - 68.82
     - 2540.94
     - 69.17
     - 0.94
     - met
   * - 3.5
     - 2771.30
     - 69.44
     - 2741.33
     - 69.79
     - 1.09
     - met
   * - 4
     - 2961.73
     - 69.95
     - 2925.65
     - 70.32
     - 1.23
     - met
   * - 4.5
     - 3138.28
     - 70.40
     - 3096.11
     - 70.78
     - 1.36
     - met
   * - 5
     - 3302.60
     - 70.79
     - 3254.42
     - 71.20
     - 1.48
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
     - 111.3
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
     - 154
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
     - 27.7
     - 46.17
     - -0.77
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
     - -0.54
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
     - 28.8
     - 47.91
     - -1.14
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
