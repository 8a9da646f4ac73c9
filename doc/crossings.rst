Crossings of the ranges
=======================

This file is written by ``make crossings`` (scripts/crossings.py) and is not edited by hand.
Each block's shortest bench ran once, outside CI, at corners that the sign-off corners do
not pair (crossings/ldo_crossings.toml), each at VIN of 1.62 and 1.98 V. Benches that
instantiate ldo_core simulate its extraction; the others, and the headroom bench's own copy
of the core, are schematic. Rows that set the temperature themselves (output_error, the
power-down rows and stage1_headroom_slow_hot) keep it at each crossing, so ss_fastrc also
covers slow transistors at 85 C with fast resistors and capacitors. The crossings are:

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
     - 0.63221 us
     - at most 1
     - ss_hot vdd=1.98
     - met on the schematic
   * - ldo_bias and the NCC bias
     - bias_start (N=0)
     - ff_cold
     - constant-gm bias: enable to within 10% of its final current, from a transient
     - 0.50807 us
     - at most 1
     - ff_cold vdd=1.98
     - met on the schematic
   * - ldo_bias and the NCC bias
     - bias_start (N=0)
     - ss_fastrc
     - constant-gm bias: enable to within 10% of its final current, from a transient
     - 0.5005 us
     - at most 1
     - ss_fastrc vdd=1.98
     - met on the schematic
   * - ldo_bias and the NCC bias
     - bias_start (N=0)
     - ff_slowrc
     - constant-gm bias: enable to within 10% of its final current, from a transient
     - 0.63977 us
     - at most 1
     - ff_slowrc vdd=1.98
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ss_hot
     - output 20 us after VIN returns from a 1 us dip to 1.0 V at 5 mA, against the output before the dip
     - 0.0006667 %
     - at least -2, at most 2
     - ss_hot vdd=1.98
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
     - 0.00033335 %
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
     - -8.3336e-05 %
     - at least -2, at most 2
     - ss_fastrc vdd=1.98
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ss_fastrc
     - bias diode current (0.5 uA unit at tt) at the end of the VIN dip run, with no new EN edge
     - 0.53004 uA
     - at least 0.1
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ff_slowrc
     - output 20 us after VIN returns from a 1 us dip to 1.0 V at 5 mA, against the output before the dip
     - 0.00041668 %
     - at least -2, at most 2
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_bias after a VIN dip
     - vin_dip (N=0)
     - ff_slowrc
     - bias diode current (0.5 uA unit at tt) at the end of the VIN dip run, with no new EN edge
     - 0.48442 uA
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
     - 59.264 mV
     - at least 50
     - ss_hot iload=0.005 ncg=1 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ss_hot
     - stage1_headroom at slow transistors and passives with 85 C, 1.62 V and 5 mA, a crossing of the ranges where the pass device is nearest to leaving saturation
     - 59.264 mV
     - at least 50
     - ss_hot iload=0.005 ncg=1 temp=85 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ff_cold
     - smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core
     - 77.109 mV
     - at least 50
     - ff_cold iload=0.0005 ncg=0 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ff_cold
     - stage1_headroom at slow transistors and passives with 85 C, 1.62 V and 5 mA, a crossing of the ranges where the pass device is nearest to leaving saturation
     - 69.894 mV
     - at least 50
     - ff_cold iload=0.005 ncg=1 temp=85 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ss_fastrc
     - smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core
     - 78.675 mV
     - at least 50
     - ss_fastrc iload=0.005 ncg=1 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ss_fastrc
     - stage1_headroom at slow transistors and passives with 85 C, 1.62 V and 5 mA, a crossing of the ranges where the pass device is nearest to leaving saturation
     - 59.264 mV
     - at least 50
     - ss_fastrc iload=0.005 ncg=1 temp=85 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ff_slowrc
     - smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core
     - 69.895 mV
     - at least 50
     - ff_slowrc iload=0.005 ncg=1 vdd=1.62
     - met on the schematic
   * - ldo_ea stage 1 and the NCC tail
     - headroom (N=0)
     - ff_slowrc
     - stage1_headroom at slow transistors and passives with 85 C, 1.62 V and 5 mA, a crossing of the ranges where the pass device is nearest to leaving saturation
     - 69.895 mV
     - at least 50
     - ff_slowrc iload=0.005 ncg=1 temp=85 vdd=1.62
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ss_hot
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - -0.98679 %
     - at least -2, at most 2
     - ss_hot iload=0.005 temp=85 vdd=1.62, 3sigma of 5 samples
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ff_cold
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - -0.9613 %
     - at least -2, at most 2
     - ff_cold iload=0.005 temp=85 vdd=1.62, 3sigma of 5 samples
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ss_fastrc
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - -0.95376 %
     - at least -2, at most 2
     - ss_fastrc iload=0.005 temp=85 vdd=1.62, 3sigma of 5 samples
     - met on the schematic
   * - ldo_ea, ldo_pass, ldo_div at DC
     - accuracy (N=5)
     - ff_slowrc
     - untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch
     - -0.99685 %
     - at least -2, at most 2
     - ff_slowrc iload=0.005 temp=85 vdd=1.62, 3sigma of 5 samples
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_hot
     - loop phase margin from 0.5 to 5 mA
     - 63.408 deg
     - at least 50
     - ss_hot iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_hot
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 40.972 deg
     - at least 30
     - ss_hot iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_cold
     - loop phase margin from 0.5 to 5 mA
     - 58.749 deg
     - at least 50
     - ff_cold iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_cold
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 35.615 deg
     - at least 30
     - ff_cold iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_fastrc
     - loop phase margin from 0.5 to 5 mA
     - 58.64 deg
     - at least 50
     - ss_fastrc iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ss_fastrc
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 36.16 deg
     - at least 30
     - ss_fastrc iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_slowrc
     - loop phase margin from 0.5 to 5 mA
     - 63.38 deg
     - at least 50
     - ff_slowrc iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_core loop
     - loop (N=0)
     - ff_slowrc
     - loop phase margin with the NCC input held, as in the wake before en_ncg
     - 40.519 deg
     - at least 30
     - ff_slowrc iload=0.0005 ncg=0 vdd=1.98
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ss_hot
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 18.589 dB
     - at least 3
     - ss_hot iload=0.0005 vdd=1.98 sample 1
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ff_cold
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 20.672 dB
     - at least 3
     - ff_cold iload=0.0005 vdd=1.98 sample 1
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ss_fastrc
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 20.01 dB
     - at least 3
     - ss_fastrc iload=0.0005 vdd=1.98 sample 1
     - met on the schematic
   * - ldo_core NCC local loop
     - ncc_loop (N=3)
     - ff_slowrc
     - gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample
     - 18.927 dB
     - at least 3
     - ff_slowrc iload=0.0005 vdd=1.98 sample 1
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ss_hot
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 57.965 mV
     - at most 200
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ss_hot
     - the same load step, stretch limit
     - 57.965 mV
     - at most 150
     - ss_hot vdd=1.62
     - met on the schematic (stretch)
   * - ldo_core load step
     - load_step (N=0)
     - ff_cold
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 44.345 mV
     - at most 200
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ff_cold
     - the same load step, stretch limit
     - 44.345 mV
     - at most 150
     - ff_cold vdd=1.62
     - met on the schematic (stretch)
   * - ldo_core load step
     - load_step (N=0)
     - ss_fastrc
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 45.831 mV
     - at most 200
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ss_fastrc
     - the same load step, stretch limit
     - 45.831 mV
     - at most 150
     - ss_fastrc vdd=1.62
     - met on the schematic (stretch)
   * - ldo_core load step
     - load_step (N=0)
     - ff_slowrc
     - undershoot for 0.5 to 1 mA in 50 ns into 1 nF
     - 56.001 mV
     - at most 200
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_core load step
     - load_step (N=0)
     - ff_slowrc
     - the same load step, stretch limit
     - 56.001 mV
     - at most 150
     - ff_slowrc vdd=1.62
     - met on the schematic (stretch)
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_hot
     - enable to within 2% of final output at 5 mA
     - 3.2419 us
     - at most 5
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_hot
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 1.5704 us
     - at least 0
     - ss_hot vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_hot
     - output overshoot of a wake at 0.5 mA
     - 12.775 mV
     - at most 24
     - ss_hot iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_hot
     - NCC input's distance from its bias at the PG edge of a wake at 5 mA; a third of the NCC pair's linear input range, about 60 mV
     - 4.8725 mV
     - at most 20
     - ss_hot vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_cold
     - enable to within 2% of final output at 5 mA
     - 2.5638 us
     - at most 5
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_cold
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 2.2487 us
     - at least 0
     - ff_cold vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_cold
     - output overshoot of a wake at 0.5 mA
     - 10.304 mV
     - at most 24
     - ff_cold iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_cold
     - NCC input's distance from its bias at the PG edge of a wake at 5 mA; a third of the NCC pair's linear input range, about 60 mV
     - 5.0097 mV
     - at most 20
     - ff_cold vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_fastrc
     - enable to within 2% of final output at 5 mA
     - 2.5384 us
     - at most 5
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_fastrc
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 2.2739 us
     - at least 0
     - ss_fastrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_fastrc
     - output overshoot of a wake at 0.5 mA
     - 10.05 mV
     - at most 24
     - ss_fastrc iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ss_fastrc
     - NCC input's distance from its bias at the PG edge of a wake at 5 mA; a third of the NCC pair's linear input range, about 60 mV
     - 3.751 mV
     - at most 20
     - ss_fastrc vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_slowrc
     - enable to within 2% of final output at 5 mA
     - 3.2546 us
     - at most 5
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_slowrc
     - power-good edge less the time of entering 2% of the final output, at 5 mA
     - 1.5579 us
     - at least 0
     - ff_slowrc vdd=1.62
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_slowrc
     - output overshoot of a wake at 0.5 mA
     - 12.127 mV
     - at most 24
     - ff_slowrc iload=0.0005 vdd=1.98
     - met on the schematic
   * - ldo_ss and the wake
     - wake (N=0)
     - ff_slowrc
     - NCC input's distance from its bias at the PG edge of a wake at 5 mA; a third of the NCC pair's linear input range, about 60 mV
     - 5.7451 mV
     - at most 20
     - ff_slowrc vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_hot
     - power-down input current from VIN at 85 C
     - 1.5682 nA
     - at most 200
     - ss_hot vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_hot
     - power-down input current from reset at both ends of temperature and VIN
     - 1.5682 nA
     - at most 200
     - ss_hot temp=85 vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_cold
     - power-down input current from VIN at 85 C
     - 0.91266 nA
     - at most 200
     - ff_cold vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_cold
     - power-down input current from reset at both ends of temperature and VIN
     - 6.9502 nA
     - at most 200
     - ff_cold temp=85 vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_fastrc
     - power-down input current from VIN at 85 C
     - 0.89639 nA
     - at most 200
     - ss_fastrc vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ss_fastrc
     - power-down input current from reset at both ends of temperature and VIN
     - 1.5682 nA
     - at most 200
     - ss_fastrc temp=85 vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_slowrc
     - power-down input current from VIN at 85 C
     - 6.9502 nA
     - at most 200
     - ff_slowrc vdd=1.98
     - met on the schematic
   * - ldo_pass and the latches in power-down
     - powerdown (N=0)
     - ff_slowrc
     - power-down input current from reset at both ends of temperature and VIN
     - 6.9502 nA
     - at most 200
     - ff_slowrc temp=85 vdd=1.98
     - met on the schematic
