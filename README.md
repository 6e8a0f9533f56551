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

Every figure below comes from one `.ci/run` on a clean clone, of 985a935, which runs `signoff run` on `signoff/snoramp.toml` and `signoff/hold_core.toml`, at the corners typ (tt, 3.3 V, 27 °C), slow_cold (ss, 3.0 V, −20 °C, passives wcs) and fast_hot (ff, 3.6 V, 85 °C, passives bcs). The four cells of the hold core (ramp source, hold switch, reset switch and hold capacitor) are simulated from the netlists extracted from their layout, with capacitance only, and every other block from its schematic with estimated wire loads. signoff labels such mixed runs "on the schematic". The clean-clone run of 422907e, whose configuration differs only in the solver's pivot tolerance and the order of the project's rows, printed 448 of the spec check's 467 values to the last digit the same, and the other 19 within 0.05 %, so the rows' figures in the table below are also its figures to the digits given. The model's figures come from its own bench, whose block runs and nine-code transistor run use the same netlists, and the flow's from the routed control with its extracted parasitics.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typ (chain.error_pct) | at most 5 % | 1.987 % | typ | hold core extracted | met |
| function (chain.error_pct) | at most 30 % | 18.87 % | fast_hot | hold core extracted | met |
| settle (settle.settle_us) | at most 20 µs | 13.37 µs | fast_hot | hold core extracted | met |
| fullscale (fullscale.error_pct) | ±5 % | -1.377 % | slow_cold 85 VDDA 3.0 | hold core extracted | met |
| slope_supply (slope.supply_pct) | at most 0.5 % | 0.0509 % | fast_hot | hold core extracted | met |
| terminal_voltage (stress.vmax_v) | at most 3.6 V | 3.600 V | fast_hot LED case 0 | hold core extracted | met |
| phase_margin (loop.pm_deg) | at least 50° | 83.54° | fast_hot | schematic | met |
| supply_current (supply.ivdda_ua) | at most 100 µA | 75.85 µA | typ | hold core extracted | met |
| droop (droop.droop_mv) | at most 2 mV | 0.184 mV | fast_hot 85 | hold core extracted | met |
| pedestal_spread (pedestal.spread_mv) | at most 2 mV | 0.29 mV | fast_hot | hold core extracted | met |
| dnl (model.dnl_lsb) | at most 0.5 LSB | 0.0556 LSB | slow_cold | model | met |
| model_agreement (model.agree_lsb) | at most 1 LSB | 0.383 LSB | slow_cold | model | met |
| logic_bench (logic.failures) | at most 0 | 0 | typ | model and RTL | met |
| logic_reset (logic.unknown_outputs) | at most 0 | 0 | typ | model and RTL | met |
| flow_violations (flow.violations) | at most 0 | 0 | typ | routed control | met |
| setup_slack_slow (flow.setup_slack_slow_ns) | at least 0 ns | 9.638 ns | typ | routed control | met |
| hold_slack_slow (flow.hold_slack_slow_ns) | at least 0 ns | 0.369 ns | typ | routed control | met |
| setup_slack_fast (flow.setup_slack_fast_ns) | at least 0 ns | 9.852 ns | typ | routed control | met |
| hold_slack_fast (flow.hold_slack_fast_ns) | at least 0 ns | 0.0956 ns | typ | routed control | met |
| inl, stretch (model.inl_lsb) | at most 0.5 LSB | 0.309 LSB | slow_cold | model | met |
| code0_current, stretch (code0.current_lsb) | at most 1 LSB | 0.0727 LSB | typ sample 10 | hold core extracted | met |
| guard_slow_start, project (slow_supply.start_error_pct) | ±2 % | 0.00158 % | fast_hot supply=2 | schematic | met |
| guard_slow_quiet, project (slow_supply.quiet_after_clear) | at least 1 | 1.000 | typ supply=0 | schematic | met |
| slow_powerup, project (slow_powerup.code128_shift_lsb) | at most 1 LSB | 0.0000255 LSB | slow_cold | hold core extracted | met |
| powerup_voltage, project (powerup.vmax_v) | at most 3.6 V | 3.600 V | fast_hot LED case 0 order=0 | hold core extracted | met |
| powerup_current, project (powerup.isink_peak_ua) | at most 3.92 µA | 2.005 µA | slow_cold LED case 2 order=2 | hold core extracted | met |
| reference_margin, project (refloop.pm_deg) | at least 50° | 66.42° | fast_hot | schematic | met |
| array_reference_margin, project (refloop.pm_deg) | at least 50° | 66.42° | fast_hot | schematic | met |
| reference_start, project (refstart.ramp_error_pct) | ±5 % | -1.724 % | fast_hot order=0 | schematic | met |
| array_start, project (refstart.error_pct) | ±5 % | -1.730 % | fast_hot order=0 | schematic | met |
| reference_pin, project (refstart.vpin_max_v) | at most 3 V | 2.314 V | slow_cold order=1 | schematic | met |
| code1_step, project (steps.code1_lsb) | 0.5 to 1.5 LSB | 0.727 LSB | slow_cold | hold core extracted | met |
| code1_step_mismatch, project (steps.code1_lsb) | 0.5 to 1.5 LSB | 0.762 LSB | typ sample 14 | hold core extracted | met |
| array_match, project (match.match_pct) | at most 1 % | 0.416 % | typ, sigma of 30 samples | hold core extracted | met |
| supply_reset, project (supply.ivdda_reset_ua) | at most 100 µA | 75.62 µA | typ | hold core extracted | met |
| rail_level, project (stress.vsw_max_v) | at most 3.35 V | 3.182 V | fast_hot LED case 2 | hold core extracted | met |
| rail_level_low, project (stress.rail_drop_v) | at most 0.1 V | 0.0418 V | slow_cold LED case 0 | hold core extracted | met |
| rail_ripple, project (stress.rail_ripple_mv) | at most 50 mV | 161.9 mV | fast_hot LED case 1 | hold core extracted | missed, pending |
| rail_start, project (powerup.rail_start_pct) | at most 5 % | 1.825 % | slow_cold LED case 0 order=3 | hold core extracted | met |
| rail_settled, project (powerup.rail_settled_v) | at least 2.9 V | 2.960 V | slow_cold LED case 0 order=1 | hold core extracted | met |
| rail_current, project (rail_start.iq_ua) | at most 5 µA | 4.357 µA | fast_hot | schematic | met |
| rail_margin, project (rail_loop.pm_deg) | at least 50° | 54.58° | slow_cold VDDA 3.6 | schematic | met |
| guard_trip, project (guard.trip_v) | 1.16 to 1.35 V | 1.274 V | fast_hot | schematic | met |
| guard_current, project (guard.guard_current_ua) | at most 2 µA | 1.241 µA | fast_hot | schematic | met |
| guard_start, project (guard.start_error_pct) | ±2 % | 0.867 % | slow_cold | schematic | met |
| guard_quiet, project (guard.low_before_ramp) | at least 1 | 1.000 | typ | schematic | met |
| guard_latch, project (guard.held_after_ramp) | at least 1 | 1.000 | typ | schematic | met |
| guard_release, project (guard.released) | at least 1 | 1.000 | typ | schematic | met |
| monitor_threshold, project (monitor.threshold_v) | 0.6 to 1.6 V | 0.933 V | fast_hot | schematic | met |
| monitor_current, project (monitor.enabled_ua) | at most 2 µA | 1.027 µA | fast_hot | schematic | met |
| monitor_idle, project (monitor.idle_ua) | at most 0.01 µA | 0.000438 µA | typ | schematic | met |
| lv_voltage, project (stress.lv_vmax_v) | at most 1.5 V | 1.334 V | fast_hot LED case 0 | hold core extracted | met |
| lv_voltage_powerup, project (powerup.lv_vmax_v) | at most 1.5 V | 1.324 V | fast_hot LED case 0 order=3 | hold core extracted | met |
| floor_margin, project (floor.pm_deg) | at least 50° | 90.16° | slow_cold | schematic | met |
| gate_margin, project (loop.gate_margin_v) | at least 0.3 V | 0.604 V | slow_cold | schematic | met |
| release_current, project (release.iled_max_ua) | at most 3.92 µA | 1.102 µA | fast_hot LED case 2 | hold core extracted | met |
| model_steps, project (model.steps_lsb) | at most 0.25 LSB | 0.0308 LSB | slow_cold | model | met |
| stopped_clock, project (stopped_clock.stop_current_lsb) | at most 1 LSB | 0.154 LSB | fast_hot | hold core extracted | met |
| stopped_clock_node, project (stopped_clock.node_max_v) | at most 1.35 V | 1.312 V | fast_hot | hold core extracted | met |
| stopped_clock_code, project (stopped_clock.code128_shift_lsb) | at most 1 LSB | 0.375 LSB | fast_hot | hold core extracted | met |
| stopped_clock_voltage, project (stopped_clock.vmax_v) | at most 3.6 V | 3.600 V | fast_hot | hold core extracted | met |
| top_codes, project (top_codes.top_step_min_lsb) | 0.5 to 1.5 LSB | 0.9993 LSB | typ VDDA 3.0 | hold core extracted | met |
| top_codes_max, project (top_codes.top_step_max_lsb) | 0.5 to 1.5 LSB | 0.9995 LSB | typ VDDA 3.0 | hold core extracted | met |
| diag_verdict, project (diag.wrong_verdict) | at most 0 | 0 | typ LED case 0 | hold core extracted | met |
| diag_current, project (diag.diag_current_ua) | at most 12 µA | 11.11 µA | fast_hot LED case 2 | hold core extracted | met |

`signoff/hold_core.toml` prints SIGNOFF PASS, and `signoff/snoramp.toml` fails only what `signoff/pending` lists, the plain-switch fault against dnl (below) and rail_ripple, where VSW spans up to 161.9 mV at fast_hot with the corroded contact, as a saturated op-amp loads and unloads the rail (four attempts are in the design notes, Switching rail). The channel takes its bias from the array's blocks (reference input on VSSR, distribution and channel bias), two channels fed from two distribution outputs match to 0.416 % (array_match), and the op-amp's lift is off in a reset, so the channel draws 75.6 µA in reset against 75.8 µA in a conversion. The cosimulated decks run with a step limit of 2 ns, since at 5 ns they stopped with a time step too small at the supply monitor's release in power-up (design notes, Overrange guard). terminal_voltage, powerup_voltage and stopped_clock_voltage read exactly 3.600 V at fast_hot, where the worst pairs are devices across the supply pins themselves. The pedestal bench strobes each code after a lower one. After a high code a short code's pedestal is larger, so the spread over any order of codes is larger than pedestal_spread's figure, and dnl is the model's DNL of the held voltage, while the LED current's first step is code1_step (datasheet, Electrical characteristics).

The overrange guard trips at 1.240 to 1.274 V over the corners, and with the clock stopped for 100 µs in a code-255 ramp the ramp node peaks at 1.312 V and the LED passes at most 0.154 LSB until the restart. The diagnostic scan gives the right verdict in all three LED cases at every corner, with at most 11.11 µA of LED current. After the supplies rise over 100 µs, or VDDA and VDDD over 500 µs, or VDDD first and VDDA over 100 µs, the guard's threshold lies within 0.0016 % of its value after a 1 µs rise, and after a 100 µs rise of every supply code 128 gives the same LED current as after 1 µs to within 0.00003 LSB (guard_slow_start and slow_powerup).

Six of the seven planted faults are caught in the same run, and again in the clean-clone run of 422907e. The hold switch made plain is planted twice. Against top_codes it is caught, since its ramp node reaches the overrange guard's trip at fast_hot and the guard clips codes 240 to 255. Against dnl it is not, since the model bench stops when the guard forces the channel dark in its block run, which `signoff/pending` lists. The Miller capacitor at a tenth of its size fails phase_margin, the ramp counter loaded with the code fails logic_bench, the cathode monitor's inputs swapped fail diag_verdict, the guard without its latch fails stopped_clock, and a mirror strap on the wrong net fails lvs:ramp_source in `signoff/hold_core.toml`.

The hold core's configuration passes DRC, LVS and extraction for all four cells, with the switching rail's `vsw` port drawn on the hold switch and the ramp source, and its layout fault is caught by LVS. The drawn core is shown below, and the layout is described in `doc/design_notes.rst`.

![The drawn hold core: the capacitor array with its dummy ring, the hold switch and reset switch on its top-plate bus, the ramp source to the left, and the ramp source enlarged below](doc/hold_core.png)

The figures at the crossings of the ranges come from `make crossings`, outside CI, and are kept in `doc/crossings.rst`. Its last whole run is of the design before the array's bias, the guard and the monitor, and `signoff/pending` lists what it missed and that it has not run since. Since then the release bench at fs_hot_low and the guard, slow_supply and top_codes benches at all seven crossings have run, each by `signoff sim`, and met their rows (the guard's trip at 1.241 to 1.276 V, and its threshold after the slow ramps within 0.0023 % of that after a 1 µs rise).

### Bench times

The clean-clone run of 422907e, with an empty HOME, took 1 h 1 min of wall time on 8 cores, from the build through both configurations with their faults. Its spec check took 2774 s and its faults check 786 s, and in its first three minutes two ngspice runs of about a minute shared the machine with it. The longest run of each bench below is its wall time in that run, and the last column is the CPU time that ngspice itself used, sampled every 2 s for each ngspice process by a monitor outside the project, 396 CPU-minutes in all. The CPU time of the other tools was not measured in this run. For the chain a run is one of its twelve decks, whose four at a corner run side by side and took at most 886 s together, and for the model bench a run is one of its two ngspice runs a corner, whose whole command took at most 377 s. The clean-clone run of 2298f5f, which differs from it only in time-outs and documents, took 59 min, with 2527 s for the spec check and 900 s for the faults, and printed the same values. Each bench's `minutes` is three times its longest run in either run, its runs in the faults check counted, rounded up to a whole minute and at least 2 minutes where the runs take seconds. The longest of the faults' runs was the unlatched guard's stopped_clock run at 267 s in the run of 2298f5f. In the clean-clone run of bedc644, which took 55 min, the run folders' file times gave slow_supply 428 s and slow_powerup 468 s at typ, and their time-outs are three times those. The run of 985a935 took 2 h 21 min and 753 ngspice CPU-minutes, 392 of them at slow_cold, before the solver's pivot tolerance was lowered (design notes, Factoring at -20 C). The run is still over both its aim of 30 minutes and the 120 CPU-minutes of R19 in the design review, and `signoff/pending` lists that budget (`ci_budget`).

| Configuration | Bench | Runs | Longest run | ngspice CPU |
|---|---|---|---|---|
| snoramp | chain | 12 | 886 s | 82.3 min |
| snoramp | steps | 33 | 86 s | 42.0 min |
| snoramp | faults | 23 | 217 s | 36.3 min |
| snoramp | slow_supply | 9 | 400 s | 30.5 min |
| snoramp | powerup | 36 | 46 s | 24.4 min |
| snoramp | fullscale | 12 | 288 s | 24.0 min |
| snoramp | slow_powerup | 3 | 432 s | 21.5 min |
| snoramp | stress | 9 | 151 s | 20.6 min |
| snoramp | model | 6 | 215 s | 17.5 min |
| snoramp | code0 | 30 | 38 s | 16.2 min |
| snoramp | settle | 3 | 626 s | 14.5 min |
| snoramp | diag | 9 | 97 s | 12.7 min |
| snoramp | stopped_clock | 3 | 237 s | 11.5 min |
| snoramp | release | 9 | 40 s | 5.0 min |
| snoramp | droop | 3 | 102 s | 5.0 min |
| snoramp | supply | 1 | 281 s | 4.7 min |
| snoramp | guard | 3 | 103 s | 4.6 min |
| snoramp | match | 30 | 10 s | 4.2 min |
| snoramp | pedestal | 3 | 86 s | 3.9 min |
| snoramp | slope | 3 | 60 s | 3.0 min |
| snoramp | top_codes | 3 | 52 s | 2.4 min |
| snoramp | refstart | 6 | 12 s | 1.2 min |
| snoramp | monitor | 3 | 24 s | 1.2 min |
| snoramp | loop | 3 | 24 s | 1.1 min |
| snoramp | rail_start | 3 | 12 s | 0.6 min |
| snoramp | refloop | 3 | 12 s | 0.5 min |
| snoramp | floor | 3 | 10 s | 0.5 min |
| snoramp | rail_loop | 6 | 4 s | 0.3 min |
| hold_core | pedestal | 3 | 120 s | 4.2 min |
| hold_core | DRC, LVS and extraction of the four cells, and the layout fault | | | 10 s of wall time |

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
