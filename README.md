# snoramp

snoramp is an 8-bit, 1 mA pulse-width-to-current stimulus channel for an implanted optogenetic probe, on IHP SG13G2. On each strobe it discharges a 20 pF MIM capacitor, charges it with 1.6 µA for `code` counts of a 20 MHz clock, and opens a bootstrapped switch at the last count. One count is 4.0 mV and code 255 holds 1.02 V. A two-stage Miller op-amp forces the held voltage across a 1.02 kΩ rppd resistor through an NMOS sink in the LED cathode, so the LED current is 3.92 µA per count and 1.0 mA at full scale.

The ramp slope is I/C, with I a 1:5 copy of the 8 µA bench reference, so VDDA does not enter it. The technique comes from the pulse-width-modulated DAC of the doctoral thesis on a CMOS-based multi-sensor optogenetic implant (Section 4.2.6.2, Pulse Width Modulated DAC), which discharged a MOS capacitor from the supply through a long NMOS. We keep the time-to-voltage conversion and replace the MOS capacitor with MIM, the 5 V drive with a 3.3 V sink, the supply-referenced discharge with a ground-referenced constant-current ramp, and the plain switch with a bootstrapped one.

Every circuit that switches rail to rail runs from VSW, a rail that follows VDDA up to a clamp near 3.1 V set by a bandgap on the kit's substrate PNPs, so at VDDA 3.6 V an edge that kicks a node past either end of VSW leaves every device pair under 3.6 V. The level shifters, the supply monitor, the op-amp's second stage with its forcing and release, the driver's NAND and the hold switch's guard sit on VSW, and no PMOS whose terminals reach VSS has its well on VDDA.

Every analog block is a hand-written transistor-level SPICE subcircuit on the kit's 3.3 V devices. The control is synthesisable SystemVerilog, cosimulated in ngspice through `d_cosim` and Icarus where the logic must act, and goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the channel, around the same control, takes its parameters from block runs at each corner. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 IREF 8 uA --> reference_input (VSSR) --> distribution, 18 x 8 uA --> channel_bias
                                     | ramp_ref 8 uA, opamp_ref, boost_ref, nbias, ncas
 CLK STROBE CODE[7:0] DIAG RST_N     v
      |                        ramp_source (PMOS cascode 5:1, steering pair, dump, park)
      v                              | ramp node ---------> overrange_guard --> force
 snoramp_control (RTL, VDDD)   hold_switch (bootstrapped NMOS, two-diode boost)
      | rst track ramp park scan     | held node --+-- hold_capacitor 20 pF -- VSS
      v  (sg13g2_buf_2)              |             +-- reset_switch -- VSS
 level_shifter x5 (1.2 V -> VSW) ----+             |
      ^ force = safe or trip                       v
 supply_monitor (on VSW)             driver: opamp --> sink NMOS --> LED_K pad (2 pF) -- LED to VLED
                                              ^         |   clamp, keeper   |
                                              +- sense -+- rppd 1.02 kOhm   |
 BUSY STATUS[2:0] <-- control <-- monitor -- cathode_monitor (on VSW, enabled by scan)

 VDDA --> switch_rail --> VSW, min(VDDA - 0.1 V, about 3.1 V): level shifters, supply monitor,
          (bandgap,        op-amp second stage, forcing and NAND, hold-switch guard,
           PMOS pass)      overrange guard, cathode monitor
```

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | every analog device is sg13_hv |
| VDDD | supply | 1.08 to 1.32 V | control logic and level-shifter inputs |
| VSS | ground | 0 V | |
| VSSR | ground | 0 V | the reference input's own ground, so the array's channels do not move the reference |
| IREF | input | 8 µA into the pin | held at 0.115 to 0.144 V over the corners (pin_v of refloop in the run below), and at most 2.32 V while VDDA is off (reference_pin) |
| CLK | input | 20 MHz, VDDD levels | |
| RST_N | input | VDDD levels | asynchronous assert, synchronous release |
| STROBE | input | VDDD levels | a rising edge starts a conversion, once STROBE has been low at a clock edge after RST_N is released |
| CODE[7:0] | input | VDDD levels | stable from 1 count before to 4 counts after the strobe edge |
| DIAG | input | VDDD levels | high at the strobe edge starts a diagnostic scan in place of a conversion, held as CODE |
| BUSY | output | VDDD levels | high from the captured strobe to 3 counts after the hold, or after a scan's end |
| STATUS[2:0] | output | VDDD levels | the last scan's verdict: 1 normal, 2 corroded contact, 3 open shaft, 4 monitor fault, 0 none after reset or a cut scan |
| LED_K | output | 0 to 1 mA sink | LED anode on VLED, 4.7 to 5.0 V |

## Conversion sequence

| Phase | Counts | rst | track | ramp | park |
|---|---|---|---|---|---|
| sync | 2 | 0 | 0 | 0 | 1 |
| reset | 8 | 1 | 1 | 0 | 0 |
| gap | 1 | 0 | 1 | 0 | 0 |
| ramp | code | 0 | 1 | 1 | 0 |
| hold | until the next strobe | 0 | 0 | 0 | 1 |

A strobe with DIAG high runs a diagnostic scan instead: a held code 2 (7.84 µA) for 400 counts, then a held code 0 for 400 counts, with the cathode monitor enabled and sampled at the last count of each. The datasheet gives the scan's phases and verdicts.

RST_N low, the supply monitor until VDDD is valid, and a trip of the overrange guard force rst and park high and track and ramp low. While rst and park are both high, the sink gate is held at VSS. The guard trips when the ramp node passes about 1.25 V, as it does only when the clock stops in a ramp, and stays tripped until the control's next rst.

## Results

Every figure below comes from one `.ci/run` on a clean clone, which runs `signoff run` on `signoff/snoramp.toml` and `signoff/hold_core.toml`, at the corners typ (tt, 3.3 V, 27 °C), slow_cold (ss, 3.0 V, −20 °C, passives wcs) and fast_hot (ff, 3.6 V, 85 °C, passives bcs). The four cells of the hold core (ramp source, hold switch, reset switch and hold capacitor) are simulated from the netlists extracted from their layout, with capacitance only, and every other block from its schematic with estimated wire loads. signoff labels such mixed runs "on the schematic". The model's figures come from its own bench, whose block runs and nine-code transistor run use the same netlists, and the flow's from the routed control with its extracted parasitics.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typ (chain.error_pct) | at most 5 % | 1.83 % | typ | hold core extracted | met |
| function (chain.error_pct) | at most 30 % | 19.07 % | fast_hot | hold core extracted | met |
| settle (settle.settle_us, from the strobe) | at most 20 µs | 13.37 µs | fast_hot | hold core extracted | met |
| fullscale (fullscale.error_pct) | ±5 % | −1.32 % | slow_cold, 3.0 V, 85 °C | hold core extracted | met |
| slope_supply (slope.supply_pct) | at most 0.5 % | 0.042 % | fast_hot | hold core extracted | met |
| terminal_voltage (stress.vmax_v) | at most 3.6 V | 3.600 V | fast_hot, LED case 0 | hold core extracted | met |
| phase_margin (loop.pm_deg) | at least 50° | 83.5° | fast_hot | schematic | met |
| supply_current (supply.ivdda_ua) | at most 100 µA | 55.2 µA | typ | hold core extracted | met |
| droop (droop.droop_mv, 85 °C) | at most 2 mV | 0.184 mV | fast_hot | hold core extracted | met |
| pedestal_spread (pedestal.spread_mv) | at most 2 mV | 0.286 mV | fast_hot | hold core extracted | met |
| code0_current, stretch (code0.current_lsb, 30 samples) | at most 1 LSB | 0.128 LSB | typ, sample 6 | hold core extracted | met |
| dnl (model.dnl_lsb) | at most 0.5 LSB | 0.043 LSB | slow_cold | model | met |
| inl, stretch (model.inl_lsb) | at most 0.5 LSB | 0.120 LSB | slow_cold | model | met |
| model_agreement (model.agree_lsb) | at most 1 LSB | 0.268 LSB | fast_hot | model against hold core extracted | met |
| model_steps, project (model.steps_lsb) | at most 0.25 LSB | 0.022 LSB | slow_cold | model against hold core extracted | met |
| code1_step, project (steps.code1_lsb) | 0.5 to 1.5 LSB | 0.723 LSB | slow_cold | hold core extracted | met |
| code1_step_mismatch, project (steps.code1_lsb, 30 samples) | 0.5 to 1.5 LSB | 0.669 LSB | typ, sample 16 | hold core extracted | met |
| powerup_voltage, project (powerup.vmax_v) | at most 3.6 V | 3.600 V | fast_hot | hold core extracted | met in 35 of 36 runs, one stopped |
| powerup_current, project (powerup.isink_peak_ua) | at most 3.92 µA | 2.17 µA | slow_cold | hold core extracted | met in 35 of 36 runs, one stopped |
| rail_level, project (stress.vsw_max_v) | at most 3.35 V | 3.182 V | fast_hot, LED case 1 | hold core extracted | met |
| rail_level_low, project (stress.rail_drop_v, VDDA 3.0 V) | at most 0.1 V | 0.041 V | slow_cold | hold core extracted | met |
| rail_start, project (powerup.rail_start_pct, against VSW 20 µs after the last supply) | at most 5 % | 0.95 % | typ, order 3 | hold core extracted | met in 35 of 36 runs, one stopped |
| rail_settled, project (powerup.rail_settled_v) | at least 2.9 V | 2.905 V | slow_cold, order 1 | hold core extracted | met in 35 of 36 runs, one stopped |
| rail_current, project (rail_start.iq_ua) | at most 5 µA | 4.36 µA | fast_hot | schematic | met |
| rail_ripple, project (stress.rail_ripple_mv) | at most 50 mV | 165.3 mV | fast_hot, LED case 1 | hold core extracted | missed, pending |
| supply_reset, project (supply.ivdda_reset_ua) | at most 100 µA | 90.9 µA | typ | hold core extracted | met |
| gate_margin, project (loop.gate_margin_v) | at least 0.3 V | 0.60 V | slow_cold | schematic | met |
| rail_margin, project (rail_loop.pm_deg, 0 to 65 µA of load) | at least 50° | 54.6° | slow_cold at VDDA 3.6 V | schematic | met |
| lv_voltage, project (stress.lv_vmax_v) | at most 1.5 V | 1.334 V | fast_hot | hold core extracted | met |
| lv_voltage_powerup, project (powerup.lv_vmax_v) | at most 1.5 V | 1.323 V | fast_hot | hold core extracted | met in 35 of 36 runs, one stopped |
| floor_margin, project (floor.pm_deg) | at least 50° | 90.2° | slow_cold | schematic | met |
| release_current, project (release.iled_max_ua) | at most 3.92 µA | 1.29 µA | fast_hot, LED case 2 | hold core extracted | met |
| reference_margin, project (refloop.pm_deg) | at least 50° | 64.5° | fast_hot | schematic | met |
| reference_start, project (refstart.error_pct) | ±5 % | −1.74 % | fast_hot | schematic | met |
| reference_pin, project (refstart.vpin_max_v) | at most 3.0 V | 2.31 V | slow_cold | schematic | met |
| logic_bench (logic.failures) | 0 | 0 | typ | model and RTL | met |
| logic_reset (logic.unknown_outputs) | 0 | 0 | typ | RTL | met |
| flow_violations (flow.violations) | 0 | 0 | flow | routed control | met |
| setup_slack_slow (flow.setup_slack_slow_ns) | at least 0 | 9.633 ns | slow, 5 % derate | routed control | met |
| hold_slack_slow (flow.hold_slack_slow_ns) | at least 0 | 0.394 ns | slow, 5 % derate | routed control | met |
| setup_slack_fast (flow.setup_slack_fast_ns) | at least 0 | 9.850 ns | fast, 5 % derate | routed control | met |
| hold_slack_fast (flow.hold_slack_fast_ns) | at least 0 | 0.107 ns | fast, 5 % derate | routed control | met |

`signoff/hold_core.toml` prints SIGNOFF PASS, and `signoff/snoramp.toml` fails only what `signoff/pending` lists: rail_ripple, where VSW spans up to 164.4 mV at fast_hot with the corroded contact, as a saturated op-amp loads and unloads the rail (four attempts are in the design notes, Switching rail). The channel takes its bias from the array's blocks (reference input on VSSR, distribution and channel bias), two channels fed from two distribution outputs match to 0.416 % (array_match), and the op-amp's lift is off in a reset, so the channel draws 75.2 µA in reset against 75.5 µA in a conversion. The cosimulated decks run with a step limit of 2 ns, since at 5 ns they stopped with a time step too small at the supply monitor's release in power-up (design notes, Overrange guard). terminal_voltage, powerup_voltage and stopped_clock_voltage read exactly 3.600 V at fast_hot, where the worst pairs are devices across the supply pins themselves.

The overrange guard trips at 1.240 to 1.274 V over the corners, and with the clock stopped for 100 µs in a code-255 ramp the ramp node peaks at 1.312 V and the LED passes at most 0.154 LSB until the restart. The diagnostic scan gives the right verdict in all three LED cases at every corner, with at most 11.14 µA of LED current.

Five of the six planted faults are caught in the same run (1 h 44 min of wall time, 588 CPU-minutes on 8 cores, the run of 52c92fa). The plain hold switch is not: in its copy the model bench's first ramp reaches the overrange guard's trip at fast_hot, and the bench stops on a forced edge rather than failing dnl, which `signoff/pending` lists. The Miller capacitor at a tenth of its size fails phase_margin, the ramp counter loaded with the code fails logic_bench, the cathode monitor's inputs swapped fail diag_verdict, the guard without its latch fails stopped_clock, and a mirror strap on the wrong net fails lvs:ramp_source in `signoff/hold_core.toml`.

The hold core's configuration passes DRC, LVS and extraction for all four cells, with the switching rail's `vsw` port drawn on the hold switch and the ramp source, and its layout fault is caught by LVS. The drawn core is shown below, and the layout is described in `doc/design_notes.rst`.

![The drawn hold core: the capacitor array with its dummy ring, the hold switch and reset switch on its top-plate bus, the ramp source to the left, and the ramp source enlarged below](doc/hold_core.png)

The figures at the crossings of the ranges come from `make crossings`, outside CI, and are kept in `doc/crossings.rst`. Its last whole run is of the design before the array's bias, the guard and the monitor, and `signoff/pending` lists what it missed and that it has not run since. Since then the release bench at fs_hot_low and the guard and top_codes benches at all seven crossings have run, each by `signoff sim`, and met their rows (the guard's trip at 1.241 to 1.276 V).

### Bench times

The clean-clone run of 7957ac0, with an empty HOME, took 27 min 45 s and 170 CPU-minutes on 8 cores, from the build through both configurations with their faults. The longest run of each bench below is its wall time under the load of the whole run, and the last column is the CPU time that ngspice itself used, logged for each ngspice process by a wrapper outside the project. ngspice used 163 of the 170 CPU-minutes. Each bench's `minutes` is at least three times its longest run here. A second clean-clone run, of 0bfef12, which changes only `signoff/pending` and the documents, gave the same figures in 30 min 42 s and 186 CPU-minutes, with every longest run under a third of its bench's `minutes` (fullscale 165 s, settle 354 s, chain 457 s, model 347 s).

| Configuration | Bench | Runs | Longest run | ngspice CPU |
|---|---|---|---|---|
| snoramp | chain (command, four cosimulated decks side by side) | 3 | 461 s | 40.0 min |
| snoramp | steps, with 30 mismatch samples at typ | 33 | 63 s | 22.5 min |
| snoramp | powerup | 36 | 39 s | 16.4 min |
| snoramp | fullscale | 12 | 159 s | 12.9 min |
| snoramp | model (command, block run, Icarus, nine codes) | 3 | 322 s | 12.3 min |
| snoramp | stress | 9 | 101 s | 11.7 min |
| snoramp | code0, 30 mismatch samples at typ | 30 | 23 s | 9.7 min |
| snoramp | settle (cosimulated) | 3 | 371 s | 7.1 min |
| snoramp | droop | 3 | 66 s | 3.3 min |
| snoramp | pedestal | 3 | 71 s | 2.8 min |
| snoramp | release | 9 | 25 s | 2.7 min |
| snoramp | slope | 3 | 64 s | 2.2 min |
| snoramp | supply (cosimulated) | 1 | 117 s | 1.9 min |
| snoramp | loop, rail_start, rail_loop, floor, refstart, refloop | 24 | 15 s | 1.9 min |
| snoramp | flow and logic (commands) | 2 | 68 s | no ngspice |
| snoramp | faults (three model runs, three loop runs, one logic run) | 9 | | 12.4 min |
| hold_core | pedestal | 3 | 75 s | 3.2 min |
| hold_core | DRC, LVS and extraction of the four cells, and the layout fault | | | 10 s of wall time |

The time that ngspice prints at the end of a run is wall time, not CPU time: a chain deck that printed up to 461 s used about 3.3 CPU-minutes, because each corner's four decks run beside the other benches on 8 cores. The run is under its aim of 30 minutes of wall time and over the 120 CPU-minutes of R19 in `doc/design_review.rst`, and `signoff/pending` lists that budget (`ci_budget`) with the three attempts in the design notes.

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Icarus Verilog, Verilator, Tcl, Yosys, OpenROAD and OpenSTA, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the `klayout` module, named by `$PYTHON_EXE`. `make plots` also needs gnuplot, and installs Debian's gnuplot-nox where it is missing. Only a run whose last line is SIGNOFF PASS is signed off.

Run the whole chain at typical and print its figures:

    make chain

Run the tests of the project's own measurement scripts and the RTL lint:

    make test

`make layout` writes the drawn cells of the hold core to `build/gds`, and `make layout-picture` redraws `doc/hold_core.png` from them. `make logic` runs the control bench and the reset test, and `make flow` the stock OpenROAD flow of the control with its timing. `make model-parameters` runs the model bench at typ and writes its parameters to `tests/cases/model_typical.txt`, the nominal file of the control bench. `make plots` runs the model bench and the settle, steps and droop benches and draws the datasheet's plots in `doc/`. `make signoff` runs every row of the channel at every corner, and `.ci/run` runs both configurations in `signoff/` on a clean clone after the tests, with the planted faults. `make crossings` runs the crossings of the ranges, which CI leaves out. `signoff/pending` lists what is not met or not built yet, with the reason.

## Files

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the levels `hold_core`, `driver`, `channel` and `snoramp` |
| layout | `hold_core.py`, which draws the hold core's cells from the kit's PCells, and `picture.py`, which draws `doc/hold_core.png` |
| rtl | `snoramp_control.sv` |
| model | `snoramp_model.sv`, the real-number model around the control, `sweep.sv`, which runs it over every code, and `bench.tcl`, the model bench |
| logic | the control bench around the model, the reset test of the control, and `run.tcl`, which runs both |
| flow | the configuration, constraints and hooks of the stock OpenROAD flow, and `run.tcl`, which runs it and times the result |
| plots | the gnuplot scripts of the datasheet's plots and `data.tcl`, which takes their columns from the runs |
| benches | ngspice decks, one a bench, and the surroundings and logic pins that the whole-channel decks include |
| scripts | Tcl measurements that signoff runs after a deck, and those of the model, logic and flow benches |
| tests | tests of those scripts, the bench LED model and the model's nominal parameters in `tests/cases`, and the planted faults in `tests/faults` |
| signoff | the configurations of the channel and the hold core, their locked rows and the pending list |
| sweeps | `crossings.toml`, the configuration that `make crossings` runs outside CI |
| doc | the datasheet and its plots, design notes, the design review table, the crossings and the picture of the hold core |
