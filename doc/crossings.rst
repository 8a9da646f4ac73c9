Crossings of the ranges
=======================

This file is written by ``make crossings`` (scripts/crossings.py) and is not edited by hand.
Each block's shortest bench ran once, outside CI, at corners that the sign-off corners do
not pair (crossings/ldo_crossings.toml), each at VIN of 1.62 and 1.98 V. Benches that
instantiate ldo_core simulate its extraction; the others, and the headroom bench's own copy
of the core, are schematic. Rows that sweep temperature themselves (output_error and the
power-down rows) run at -20 and 85 C at each crossing. The crossings are:

- ss_hot: slow transistors at 85 C, slow resistors and capacitors
- ff_cold: fast transistors at -20 C, fast resistors and capacitors
- ss_fastrc: slow transistors at -20 C with fast resistors and capacitors
- ff_slowrc: fast transistors at 85 C with slow resistors and capacitors

The command of each line is
``signoff sim crossings/ldo_crossings.toml BENCH --corner CORNER --at vdd=1.62,1.98 --samples N``,
with N given in the table (0 leaves out the rows that draw mismatch samples). The status is
signoff's own, as it printed it.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Corner
     - Row
     - Worst
     - Limit
     - Where
     - Status
   * - ldo_bias and the NCC bias
     - bias_start (N=0)
     - ss_hot
     - constant-gm bias: enable to within 10% of its final current, from a transient
     - 0.63138 us
     - at most 1
     - ss_hot vdd=1.98
     - met on the schematic
   * - ldo_bias and the NCC bias
     - bias_start (N=0)
     - ff_cold
     - constant-gm bias: enable to within 10% of its final current, from a transient
     - 0.50963 us
     - at most 1
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_bias and the NCC bias
     - bias_start (N=0)
     - ss_fastrc
     - constant-gm bias: enable to within 10% of its final current, from a transient
     - 0.50032 us
     - at most 1
     - ss_fastrc vdd=1.98
     - met on the schematic
   * - ldo_bias and the NCC bias
     - bias_start (N=0)
     - ff_slowrc
     - constant-gm bias: enable to within 10% of its final current, from a transient
     - 0.63879 us
     - at most 1
     - ff_slowrc vdd=1.98
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ss_hot
     - output 20 us after VIN returns from a 1 us dip to 1.0 V at 5 mA, against the output before the dip
     - 0 %
     - at least -2, at most 2
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ss_hot
     - bias diode current (0.5 uA unit at tt) at the end of the VIN dip run, with no new EN edge
     - 0.50293 uA
     - at least 0.1
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ff_cold
     - output 20 us after VIN returns from a 1 us dip to 1.0 V at 5 mA, against the output before the dip
     - 8.3337e-05 %
     - at least -2, at most 2
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ff_cold
     - bias diode current (0.5 uA unit at tt) at the end of the VIN dip run, with no new EN edge
     - 0.51002 uA
     - at least 0.1
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ss_fastrc
     - output 20 us after VIN returns from a 1 us dip to 1.0 V at 5 mA, against the output before the dip
     - 0 %
     - at least -2, at most 2
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ss_fastrc
     - bias diode current (0.5 uA unit at tt) at the end of the VIN dip run, with no new EN edge
     - 0.53005 uA
     - at least 0.1
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ff_slowrc
     - output 20 us after VIN returns from a 1 us dip to 1.0 V at 5 mA, against the output before the dip
     - 0.00025001 %
     - at least -2, at most 2
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ff_slowrc
     - bias diode current (0.5 uA unit at tt) at the end of the VIN dip run, with no new EN edge
     - 0.48443 uA
     - at least 0.1
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_ls under the sequencer
     - seq_ls (N=0)
     - ss_hot
     - EN to en_ncg set through the sequencer, a kit inverter and its latch, at the line extremes (edge 34 is 4.25 us)
     - 4.2079 us
     - at most 4.5
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_ls under the sequencer
     - seq_ls (N=0)
     - ff_cold
     - EN to en_ncg set through the sequencer, a kit inverter and its latch, at the line extremes (edge 34 is 4.25 us)
     - 4.1975 us
     - at most 4.5
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_ls under the sequencer
     - seq_ls (N=0)
     - ss_fastrc
     - EN to en_ncg set through the sequencer, a kit inverter and its latch, at the line extremes (edge 34 is 4.25 us)
     - 4.2026 us
     - at most 4.5
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_ls under the sequencer
     - seq_ls (N=0)
     - ff_slowrc
     - EN to en_ncg set through the sequencer, a kit inverter and its latch, at the line extremes (edge 34 is 4.25 us)
     - 4.2014 us
     - at most 4.5
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ss_hot
     - smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core
     - 24.226 mV
     - at least 50
     - ss_hot iload=0.005 ncg=1 vdd=1.62
     - missed on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ss_hot
     - -
     - -
     - -
     - -
     - signoff sim ended with exit 1
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ff_cold
     - smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core
     - 76.919 mV
     - at least 50
     - ff_cold iload=0.005 ncg=0 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ss_fastrc
     - smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core
     - 55.868 mV
     - at least 50
     - ss_fastrc iload=0.005 ncg=1 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ff_slowrc
     - smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core
     - 61.763 mV
     - at least 50
     - ff_slowrc iload=0.005 ncg=1 vdd=1.62
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ss_hot
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - 0.36044 %
     - at least -2, at most 2
     - ss_hot iload=0.0005 temp=-20 vdd=1.98, 3sigma of 5 samples
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ff_cold
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - 0.36517 %
     - at least -2, at most 2
     - ff_cold iload=0.0005 temp=-20 vdd=1.98, 3sigma of 5 samples
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ss_fastrc
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - 0.36809 %
     - at least -2, at most 2
     - ss_fastrc iload=0.0005 temp=-20 vdd=1.98, 3sigma of 5 samples
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ff_slowrc
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - 0.35764 %
     - at least -2, at most 2
     - ff_slowrc iload=0.0005 temp=-20 vdd=1.98, 3sigma of 5 samples
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_hot
     - loop phase margin from 0.5 to 5 mA
     - 60.467 deg
     - at least 50
     - ss_hot iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_hot
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 46.711 deg
     - at least 30
     - ss_hot iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_cold
     - loop phase margin from 0.5 to 5 mA
     - 58.12 deg
     - at least 50
     - ff_cold iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_cold
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 39.262 deg
     - at least 30
     - ff_cold iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_fastrc
     - loop phase margin from 0.5 to 5 mA
     - 57.664 deg
     - at least 50
     - ss_fastrc iload=0.0005 vdd=1.62
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_fastrc
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 40.648 deg
     - at least 30
     - ss_fastrc iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_slowrc
     - loop phase margin from 0.5 to 5 mA
     - 60.819 deg
     - at least 50
     - ff_slowrc iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_slowrc
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 46.071 deg
     - at least 30
     - ff_slowrc iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ss_hot
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 20.465 dB
     - at least 3
     - ss_hot iload=0.0005 vdd=1.98 sample 1
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ff_cold
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 22.33 dB
     - at least 3
     - ff_cold iload=0.0005 vdd=1.98 sample 3
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ss_fastrc
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 21.589 dB
     - at least 3
     - ss_fastrc iload=0.0005 vdd=1.98 sample 3
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ff_slowrc
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 20.67 dB
     - at least 3
     - ff_slowrc iload=0.0005 vdd=1.98 sample 1
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ss_hot
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 45.423 mV
     - at most 200
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ss_hot
     - the same load step, stretch limit
     - 45.423 mV
     - at most 150
     - ss_hot vdd=1.62
     - met on the schematic (stretch)
   * - ldo_core load step
     - load_step (N=0)
     - ff_cold
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 35.555 mV
     - at most 200
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ff_cold
     - the same load step, stretch limit
     - 35.555 mV
     - at most 150
     - ff_cold vdd=1.62
     - met on the schematic (stretch)
   * - ldo_core load step
     - load_step (N=0)
     - ss_fastrc
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 36.385 mV
     - at most 200
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ss_fastrc
     - the same load step, stretch limit
     - 36.385 mV
     - at most 150
     - ss_fastrc vdd=1.62
     - met on the schematic (stretch)
   * - ldo_core load step
     - load_step (N=0)
     - ff_slowrc
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 44.277 mV
     - at most 200
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ff_slowrc
     - the same load step, stretch limit
     - 44.277 mV
     - at most 150
     - ff_slowrc vdd=1.62
     - met on the schematic (stretch)
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_hot
     - enable to within 2% of final output at 5 mA
     - 3.1754 us
     - at most 5
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_hot
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 1.6369 us
     - at least 0
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_hot
     - output overshoot of a wake at 0.5 mA
     - 8.199 mV
     - at most 24
     - ss_hot iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_cold
     - enable to within 2% of final output at 5 mA
     - 2.5326 us
     - at most 5
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_cold
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 2.2799 us
     - at least 0
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_cold
     - output overshoot of a wake at 0.5 mA
     - 9.114 mV
     - at most 24
     - ff_cold iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_fastrc
     - enable to within 2% of final output at 5 mA
     - 2.5011 us
     - at most 5
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_fastrc
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 2.3112 us
     - at least 0
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_fastrc
     - output overshoot of a wake at 0.5 mA
     - 9.149 mV
     - at most 24
     - ss_fastrc iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_slowrc
     - enable to within 2% of final output at 5 mA
     - 3.1901 us
     - at most 5
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_slowrc
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 1.6224 us
     - at least 0
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_slowrc
     - output overshoot of a wake at 0.5 mA
     - 8.162 mV
     - at most 24
     - ff_slowrc iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_hot
     - power-down input current from VIN at 85 C
     - 1.4318 nA
     - at most 200
     - ss_hot vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_hot
     - power-down input current from reset at both ends of temperature and VIN
     - 1.4318 nA
     - at most 200
     - ss_hot temp=85 vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_cold
     - power-down input current from VIN at 85 C
     - 0.87256 nA
     - at most 200
     - ff_cold vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_cold
     - power-down input current from reset at both ends of temperature and VIN
     - 6.0638 nA
     - at most 200
     - ff_cold temp=85 vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_fastrc
     - power-down input current from VIN at 85 C
     - 0.85877 nA
     - at most 200
     - ss_fastrc vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_fastrc
     - power-down input current from reset at both ends of temperature and VIN
     - 1.4318 nA
     - at most 200
     - ss_fastrc temp=85 vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_slowrc
     - power-down input current from VIN at 85 C
     - 6.0638 nA
     - at most 200
     - ff_slowrc vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_slowrc
     - power-down input current from reset at both ends of temperature and VIN
     - 6.0638 nA
     - at most 200
     - ff_slowrc temp=85 vdd=1.98
     - met on the schematic
