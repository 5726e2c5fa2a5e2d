# Pigvolt

Pigvolt is a 1.200 V Brokaw bandgap reference in IHP SG13G2 for the always-on domain of a battery microcontroller. It draws at most 4 uA from a 2.2 to 3.6 V supply and works from -40 to 85 C. Its start-up senses zero core current, injects into the core and the amplifier bias while holding the output stage ready to conduct, lifts VREF through that stage into a load of up to 1.2 Mohm, disconnects the injectors with series switches once the core runs, and re-arms if the core current collapses.

```
               +---------------------------- pigvolt_core (drawn) -------------------------+
  vdd -------->| PMOS mirror --- NMOS cascodes --- Q1 (4 units)    Q2 (32 units) --- R1      |
               |   |       |         ^ casc        |   bases   |           R2 with taps      |
               |   pgate   out1      |             +--- vbase --- Ra/Rb divider ----------- |---> vref
               +---|-------|---------|---------------------------------------|---------^---+
                   |       |         |                    emitter, taps      |         |
                   |       |         |        +--- pigvolt_trim -------------v--+      |
  trim[4:0] -------|-------|---------|------->| switches, level limiters,       |      |
                   |       |         |        | pull-downs from the start-up    |      |
                   |       v         |        +---------------------------------+      |
                   |   +--- pigvolt_amp (drawn) -------------------------------+       |
                   |   | PMOS common-source stage, Miller C and nulling R ------------+
                   |   | cascode bias: pgate copy and follower on vbase --|---> casc
                   |   +--------------------------------------------------+
                   v
               +--- pigvolt_startup ---------------------------------------------+
               | own bias, copy of pgate against a sink, two inverters           |---> injector leg into vref
               | two series switches, output stage hold on out1                  |---> injector leg into casc
               | pre-charge comparator pulling out1, ramp feed into out1         |<--- vref
               | ramp sink on vref while the supply rises                        |
               +-----------------------------------------------------------------+
```

## Results

The datasheet (doc/datasheet.rst) gives the electrical characteristics, the trim procedure, the model and the layout in full. Every figure below is from one run, `signoff run signoff/pigvolt.toml` on commit a47ce82, with the core and the amplifier extracted and the trim and start-up leaves as schematic. Its mismatch rows use twenty samples at the typical corner. The extraction is capacitance only, made by `make extracted` from signoff's own (doc/layout.rst). The typical corner is tt, 3.3 V and 27 C, slow is ss, 2.2 V and -40 C with the wcs resistor, capacitor and HBT corners, and fast is ff, 3.6 V and 85 C with the bcs corners. Where a row sets its own temperature, ramp, load, trim code or supply, the worst of its runs at each corner is given. Rows marked project are the project's own, from the design review. The core is 129.85 by 146.36 um (19,005 um2) and the amplifier 84.95 by 47.61 um (4,044 um2).

| Row | Limit | Typical | Slow | Fast | Unit |
|---|---|---|---|---|---|
| vref_trimmed_typical | 1.194 to 1.206 | 1.2009 | not held | not held | V |
| vref_trimmed | 1.194 to 1.206 | 1.2009 | 1.1973 | 1.2024 | V |
| trim_span | at least 6 | 8.04 | 8.00 | 8.03 | % |
| tc_box | at most 60 | 8.5 | 1.5 | 11.7 | ppm/C |
| tc_box_stretch | at most 30 (stretch) | 8.5 | 1.5 | 11.7 | ppm/C |
| vref_trimmed_mismatch, twenty samples | 1.194 to 1.206 | 1.1957 to 1.2029 | not held | not held | V |
| vref_untrimmed_sigma, twenty samples | reported (stretch) | 0.0165 | not held | not held | V |
| tc_box_mismatch (project), twenty samples | at most 60 | 1.3 to 18.4 | not held | not held | ppm/C |
| supply_current, pins included | at most 4 | 1.49 | not held | not held | uA |
| trim_pin_current (project) | at most 20 | 5.3 | 2.7 | 10.1 | nA |
| startup_time, worst of -40 and 85 C, 1 us and 10 ms ramps | at most 200 | 30.2 | 80.0 | 19.7 | us |
| startup_load_time (project), as startup_time with 1.2 Mohm and 2 pF on vref | at most 200 | 51.5 | 103.0 | 30.1 | us |
| rearm_time, same runs | at most 200 | 20.2 | 49.4 | 13.1 | us |
| injector_current | at most 10 | not held | not held | 0.0054 | nA |
| psrr_100hz, from a transient tone | at least 45 | 51.6 | 47.6 | 56.1 | dB |
| phase_margin, out1 break, worst of 0, 2 and 5 pF | at least 50 | 73.2 | 81.9 | 62.1 | deg |
| gain_margin (project), out1 break, same loads | at least 10 | 16.2 | 13.8 | 14.8 | dB |
| stage_phase_margin (project), gate break, same loads | at least 50 | 60.1 | 63.3 | 53.4 | deg |
| stage_gain_margin (project), gate break, same loads | at least 10 | 22.5 | 25.2 | 19.7 | dB |
| load_step_ring (project), 20 nA on and off, same loads | at most 0.1 | 0.000005 | 0.000006 | 0.0027 | |
| noise_stretch | at most 150 (stretch) | 78.5 | 82.4 | 69.7 | uVrms |
| noise_operating_point, loop_operating_point and psrr_operating_point (project) | at most 10 | 0.01 | 0.01 | 0.01 | mV |
| model_agreement, Verilog-A model against the circuit | at most 2 | 0.35 | 0.65 | 0.42 | mV |
| model_tc_box (project), of the model at the trimmed code | at most 60 | 8.2 | 2.2 | 11.4 | ppm/C |
| model_startup_time (project), of the model, 1 us ramp | at most 200 | 24.1 | 80.0 | 12.5 | us |
| overshoot_startup (project), as startup_time, 2 pF on vref | at most 10 | 0.14 | 0.12 | 0.11 | % |
| overshoot_load (project), as startup_load_time, 1.2 Mohm and 2 pF on vref | at most 10 | 0.14 | 0.12 | 0.11 | % |
| overshoot_rearm (project), as rearm_time, 2 pF on vref | at most 10 | 1.7 | 5.4 | 0.58 | % |
| overshoot_dead (project), -40 and 85 C, 2 pF on vref | at most 10 | 0.0004 | 0.0005 | 0.0010 | % |
| overshoot_stress (project), 3.6 V, codes 0 and 31, both ramps, 2 pF on vref | at most 10 | 5.2 | 5.6 | 4.9 | % |
| startup_reclosures and dead_reclosures (project) | 0 | 0 | 0 | 0 | |
| rearm_firings (project) | exactly 1 | 1 | 1 | 1 | |
| dead_start_time (project), worst of -40 and 85 C | at most 200 | 29.8 | 42.2 | 19.3 | us |
| dead_rearm_time (project), worst of -40 and 85 C | at most 200 | 23.2 | 33.9 | 15.4 | us |
| gate_stress_source and gate_stress_drain (project), 3.6 V | at most 3.3 | 3.04 | 3.24 | 3.13 | V |
| vce_stress (project), 3.6 V | at most 1.0 | 0.72 | 0.76 | 0.73 | V |
| vce_low and vce_high (project), in operation at -40 and 85 C | 0.4 to 1.0 | 0.56 to 0.73 | 0.53 to 0.71 | 0.60 to 0.75 | V |
| lowest_supply (project), VREF within 1% of its 3.3 V value | at most 2.2 | not held | 1.66 | not held | V |
| comparator_margin (project), copy over sink | at least 6 | 38.7 | 42.7 | 36.6 | |
| second_return (project), from VREF held at 2.4 V | at most 400 | 50.8 | 62.5 | 34.4 | us |

Every row is met, and the run ends in SIGNOFF PASS. Supply ramps between 1 us and 10 ms are not rows, and with a ramp near 1 ms VREF stays outside 1% for longer than 200 us after the 2.2 V crossing (datasheet, Start-up and re-arm). `signoff run signoff/pigvolt_amp.toml` on commit eba91f0, whose netlists and benches are those of a47ce82, passes DRC, LVS and the amplifier's phase_margin with the extracted amplifier closed around the schematic core, 63.96 degrees at the fast corner with 5 pF, the worst of its nine runs, and `signoff run signoff/pigvolt_core.toml` on the same commit passes as before. `signoff/pending` lists only items of the sample-and-hold top, which is a first cut (below). The crossing corners are recorded in doc/crossings.rst. A 300-sample mismatch run outside CI (`make mismatch300`, doc/mismatch.rst) on commit 0176ffe trimmed 299 samples within 1.1957 to 1.2050 V and under 43.8 ppm/C, and the run of one sample stopped on a time step. It was not repeated after the start-up and compensation changes, which leave the DC operating point alone, because it takes about three and a half hours.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 2.2 to 3.6 V |
| vss | supply | ground |
| vref | output | 1.200 V after trim, for a load of up to 5 pF, and starts into up to 1.2 Mohm to ground |
| trim0 to trim4 | input | static CMOS levels of vdd, trim0 the least significant bit; the centre code is 15 and VREF falls as the code rises |

## Sample-and-hold top (pigvolt_sh)

pigvolt_sh keeps VREF on its pin while the reference sleeps, so that an always-on domain can hold a reference for its comparators and converters at a small part of the reference's own current. The reference leaves run on a switched rail, vddr, behind a PMOS header. A sample switch joins the reference's output, vcore, to the pin, and a hold capacitor behind a resistor keeps the pin while the switch is open. A sequencer on the microcontroller's 1.2 V logic supply and 32.768 kHz clock opens the switch, turns the header off, counts the hold, wakes the reference, waits for its start-up to finish and settle, and closes the switch for a few clocks to refresh the pin. With the logic supply at 0 V, in reset or with the logic outputs low, the header is on and the switch closed, and the pin follows the reference as in pigvolt.

```
 vdd --+------ pigvolt_header ------ vddr --> core, trim, amplifier, start-up --- vcore
       |            ^ hdr_g                          | first, bias                 |
       |     pigvolt_shift (up: hdr_off, smp_open; down by current: running_d)    v
       |            ^ hdr_off, smp_open      | running_d              pigvolt_sample ---> vref (pin)
 vddd -+--> pigvolt_seq (clk, rst_n, sleep, hold0, hold1) ---> ready    switch, dummy, R and hold C
```

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 2.2 to 3.6 V |
| vddd | supply | logic supply, 1.08 to 1.32 V, or 0 V for continuous mode |
| vss | supply | ground |
| vref | output | the pin, 1.200 V after trim |
| trim0 to trim4 | input | as in pigvolt |
| clk | input | 32.768 kHz on vddd |
| rst_n | input | asynchronous reset into continuous mode, active low |
| sleep | input | high for sleep mode, taken once ready is high |
| hold0, hold1 | input | hold of 256 times four to the power of hold[1:0] clocks |
| ready | output | high while the pin follows a settled core or holds a valid sample |

The leaves pigvolt_header (a cascoded PMOS pair of about 1.6 kohm), pigvolt_sample (a PMOS switch and a dummy with their wells on the pin, and 10 pF of cap_cmim behind 1.76 Mohm of rhigh) and pigvolt_shift (up-shifters with cascoded outputs and a detector that forces the safe state without vddd, and running_d shifted down by current), the start-up's first and bias ports and the sequencer rtl/pigvolt_seq.sv (25 flip-flops, doc/sequencer.rst) are built, and the top spice/pigvolt_sh.spice joins them. The hold, sleep_current, sh_startup and sh_modes benches simulate that top with the sequencer in d_cosim under Icarus, bridged at vddd levels into the shifters' transistors. sh_loop and sh_stress wire the leaves with the header's and the switch's gates on ideal sources at the shifters' levels, and the shifter's own benches use stand-ins for the header and the switch. signoff/pending lists what is missing.

Every figure below is from `signoff run signoff/pigvolt_sh.toml` on commit c5c6ee0, with the core and the amplifier extracted, except frozen_noise, which came afterwards and is from `signoff sim signoff/pigvolt_sh.toml sh_loop --at cload=2e-12` at each corner on commit 3cd9c85, where the loop rows read as in the full run, and sh_modes_running_fall, from the record of `signoff sim signoff/pigvolt_sh.toml sh_running --corner typical` read by the post script of commit 1466e01. The run ends in SIGNOFF OPEN, and every row that it misses stands in signoff/pending. Rows marked project are the project's own. The sh_modes rows are judged at the typical corner only in this first cut, and so are the four gate-stress rows since that run, to shorten CI.

| Row | Limit | Typical | Slow | Fast | Unit |
|---|---|---|---|---|---|
| held_vref_typical and held_vref, two holds at hold[1:0] = 1 | at most 1 | 0.96 | 0.70 | 10.5 (missed) | mV |
| sleep_current, vdd and vddd, hold[1:0] = 1 | at most 100 | 72.2 | not held | not held | nA |
| sh_startup_time, -40 and 85 C, 1 us and 10 ms ramps, 2 pF | at most 200 | 41.6 | 90.9 | 24.8 | us |
| sh_phase_margin, switch closed, 0, 2 and 5 pF | at least 50 | 74.9 | 82.4 | 65.8 | deg |
| seq_failures and reset_unknown, Icarus | 0 | 0 | not held | not held | |
| refresh_step (project), within 10 us of a switch edge | at most 0.2 | 1.03 (missed) | 0.73 (missed) | 10.6 (missed) | mV |
| droop (project), over one hold | at most 0.3 | 0.023 | 0.0003 | 10.2 (missed) | mV |
| sh_modes_recovery (project), reset, loss of vddd and a dip of vdd during a hold | at most 200 | 21.9 | not run | not run | us |
| sh_modes_lost_logic_safe (project), header on and switch closed 2 ms after vddd falls during a hold | 1 | 0 (missed) | not run | not run | |
| sh_modes_release (project), sleep falling during a hold | at most 1 | 1.10 (missed) | not run | not run | mV |
| sh_modes_dead_wake_running and sh_modes_dead_wake_ready (project), a wake at 0.9 V | 0 and 1 | 0 and 1 | not run | not run | |
| sh_modes_running_fall (project), running_d low for two clocks during a sample | at most 1 | 1.07 (missed) | not run | not run | mV |
| frozen_noise (project), estimate from .noise at the hold node, switch closed, 2 pF | at most 250 | 86.7 | 74.5 | 97.5 | uVrms |
| sh_gain_margin (project), out1 break, switch closed | at least 10 | 17.1 | 14.6 | 17.1 | dB |
| sh_stage_phase_margin (project), gate break, switch closed | at least 50 | 69.2 | 70.4 | 64.4 | deg |
| sh_stage_gain_margin (project), gate break, switch closed | at least 10 | 32.9 | 35.8 | 30.4 | dB |
| sh_open_phase_margin and sh_open_gain_margin (project), switch open | at least 50, at least 10 | 87.1, 16.2 | 92.1, 13.9 | 80.0, 17.7 | deg, dB |
| sh_open_stage_phase_margin and sh_open_stage_gain_margin (project) | at least 50, at least 10 | 84.5, 22.8 | 83.7, 25.6 | 86.5, 20.2 | deg, dB |
| sh_gate_stress_source and sh_gate_stress_drain (project), header and sample leaves, 3.6 V | at most 3.3 | 3.20 | 3.20 | 3.20 | V |
| shift_gate_stress_source and shift_gate_stress_drain (project), shifters, 3.6 V | at most 3.3 | 2.97 | 2.78 | 3.08 | V |
| safe_header_on (project), vdd less hdr_g with vddd at 0 V | at least 0.9 | 1.19 | 1.09 | 1.28 | V |
| safe_switch_closed (project), smp_g with vddd at 0 V | at most 0.1 | 0.00003 | 0.00002 | 0.00004 | V |
| safe_dummy_off (project), smp_gb with vddd at 0 V | at least 1.2 | 1.36 | 1.27 | 1.45 | V |
| running_dead and running_armed (project), running_d | at most 0.1 | 0.000002 | 0.00000002 | 0.00005 | V |
| running_high (project), running_d with the reference running | at least 0.97 | 1.20 | 1.08 | 1.32 | V |
| switch conductance, 2.2 to 3.6 V (largest over smallest at most 2, project) | printed | 58.4 (1.00) | 53.3 (1.00) | 63.0 (1.00) | uS |
| header_drop (project), 3 uA at 2.2 V | at most 20 | 4.85 | 4.98 | 4.74 | mV |
| header_off_draw (project), 3.6 V, vddr at 0 V | at most 1000 | 1.1 | 0.007 | 122.9 | pA |

The sleep current is 24.8 nA from vdd and the trim pins, 0.8 nA for the shifters from vddd and 46.6 nA for the sequencer, whose share comes from transistor-level windows of its synthesised netlist (doc/sleep_current.rst). At 85 C the kit's models leak about 2.2 pA through the pin's well junction and 1.5 pA through the switch's drain from the hold node, about forty times the budget, so the fast corner's hold rows are missed (doc/failures/hold_leakage_hot.rst). The shifters' gate edges step the pin by about 1 mV at each switch edge, against 0.2 mV with ideal ramps (doc/failures/sample_gate_edges.rst). When vddd is lost in the middle of a hold the shifters keep the header off (doc/failures/shift_lost_logic_supply.rst).

## Use

The project needs `signoff`, the sign-off command of this machine, together with ngspice, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The Makefile installs the Python packages of requirements.txt into a virtual environment under build/venv, made with the first python3 on the PATH, and puts its bin first on the PATH of every command it runs, signoff's post scripts included. On a fresh machine, this command sets up what it needs and runs the whole reference at the typical corner, printing VREF, supply current and start-up time with the drawn core and amplifier extracted:

    make sim

This command sets up what it needs and passes the tests, the pytest cases followed by `signoff run` on every configuration in `signoff/`:

    bash .ci/run

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | the leaf blocks and the tops pigvolt and pigvolt_sh, one subcircuit a file, and the sequencer's d_cosim wrapper |
| benches | ngspice decks, one per bench of the specification and of the project's own rows |
| pigvolt | measurement, trim and model-fit code run by the benches, and the sweep that fixed k |
| model | the Verilog-A model, compiled by `make model` with OpenVAF |
| tests | pytest cases on known curves and broken inputs |
| signoff | the configuration, the locked limits and the pending list |
| layout | the klayout.db scripts of the core and the amplifier, the project's own rule checks, the extraction step and the layout picture |
| rtl | the sequencer of the sample-and-hold top in SystemVerilog (doc/sequencer.rst) |
| tb | the sequencer's self-checking testbench and its reset test, run in Icarus by `make seq-test` |
| synth | the yosys script that synthesises the sequencer onto the kit's standard cells (`make seq-netlist`) and the script that gives the cells their supply pins |
| crossings | the configuration of the crossing corners, run by `make crossings` outside CI (doc/crossings.rst) |
| plots | the scripts that draw the datasheet plots into doc from named runs, run by `make plots` and `make mismatch300` outside CI in their own environment with matplotlib |
| doc | the datasheet and its plots, the design review table, design notes, the layout, crossing and mismatch records and one note per design failure |
