# Pigvolt

Pigvolt is a 1.200 V Brokaw bandgap reference in IHP SG13G2 for the always-on domain of a battery microcontroller. It draws at most 4 uA from a 2.2 to 3.6 V supply and works from -40 to 85 C. Its start-up senses zero core current, injects into the core and the amplifier bias, disconnects the injectors with series switches once the core runs, and re-arms if the core current collapses.

```
               +----------------------------- pigvolt_core -------------------------------+
  vdd -------->| PMOS mirror --- NMOS cascodes --- Q1 (4 units)    Q2 (32 units) --- R1    |
               |   |       |         ^ casc        |   bases   |            R2 + trim    |
  trim[4:0] -->|   pgate   out1      |             +--- vbase --- Ra/Rb divider ----------|---> vref
               +---|-------|---------|-------------------------------------------^--------+
                   |       v         |                                           |
                   |   +--- pigvolt_amp ----------------------------------+      |
                   |   | out1 clamp, PMOS common-source stage, Miller C ---------+
                   |   | cascode bias: pgate copy and follower on vbase --|---> casc
                   |   +--------------------------------------------------+
                   v
               +--- pigvolt_startup ----------------------------------------+
               | own bias, copy of pgate against a sink, two inverters,     |---> injector leg into vref
               | two series switches                                        |---> injector leg into casc
               +------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic netlists (no layout exists yet), from the `signoff run signoff/pigvolt.toml` of this revision. The typical corner is tt, 3.3 V and 27 C, slow is ss, 2.2 V and -40 C with the wcs resistor, capacitor and HBT corners, and fast is ff, 3.6 V and 85 C with the bcs corners. Where a row sets its own temperature, ramp, load, trim code or supply, the worst of its runs at each corner is given. Rows marked project are the project's own, from the design review.

| Row | Limit | Typical | Slow | Fast | Unit |
|---|---|---|---|---|---|
| vref_trimmed_typical | 1.194 to 1.206 | 1.2009 | not held | not held | V |
| vref_trimmed | 1.194 to 1.206 | 1.2009 | 1.1973 | 1.2023 | V |
| trim_span | at least 6 | 8.04 | 7.99 | 8.03 | % |
| tc_box | at most 60 | 8.0 | 1.3 | 10.8 | ppm/C |
| tc_box_stretch | at most 30 (stretch) | 8.0 | 1.3 | 10.8 | ppm/C |
| vref_trimmed_mismatch, twenty samples | 1.194 to 1.206 | 1.1970 to 1.2049 | not held | not held | V |
| vref_untrimmed_sigma, twenty samples | reported (stretch) | 0.0216 | not held | not held | V |
| supply_current | at most 4 | 1.46 | not held | not held | uA |
| startup_time, worst of -40 and 85 C, 1 us and 10 ms ramps | at most 200 | 64.8 | 71.1 | 51.4 | us |
| rearm_time, worst of -40 and 85 C, 1 us and 10 ms ramps | at most 200 | 64.2 | 57.1 | 51.0 | us |
| injector_current | at most 10 | not held | not held | 0.0054 | nA |
| psrr_100hz | at least 45 | 54.8 | 50.5 | 59.1 | dB |
| phase_margin, worst of 0, 2 and 5 pF | at least 50 | 72.5 | 83.4 | 58.9 | deg |
| noise_stretch | at most 150 (stretch) | 78.8 | 83.3 | 69.7 | uVrms |
| model_agreement | at most 2 | not built | not built | not built | mV |
| dead_start_time (project), worst of -40 and 85 C | at most 200 | 95.9 | 160.2 | 55.2 | us |
| dead_rearm_time (project), worst of -40 and 85 C | at most 200 | 86.0 | 145.7 | 50.0 | us |
| gate_stress_source (project), 3.6 V | at most 3.3 | 3.05 | 3.04 | 3.13 | V |
| gate_stress_drain (project), 3.6 V | at most 3.3 | 3.05 | 3.13 | 3.13 | V |
| vce_stress (project), 3.6 V | at most 1.0 | 0.84 | 0.82 | 0.91 | V |

Rows still missed and parts not built yet are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 2.2 to 3.6 V |
| vss | supply | ground |
| vref | output | 1.200 V after trim, for a load of up to 5 pF and no DC current |
| trim0 to trim4 | input | static CMOS levels of vdd, trim0 the least significant bit; the centre code is 15 and VREF falls as the code rises |

## Use

The project needs `signoff`, the sign-off command of this machine, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

On a fresh machine, this command sets up what it needs and runs the whole reference at the typical corner, printing VREF, supply current and start-up time:

    python3 -m pip install -r requirements.txt && make sim

This command sets up what it needs and passes the tests, the pytest cases followed by `signoff run` on every configuration in `signoff/`:

    bash .ci/run

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | the three leaf blocks and the top, one subcircuit a file |
| benches | ngspice decks, one per bench of the specification and of the project's own rows |
| pigvolt | measurement and trim code run by the benches, and the sweep that fixed k |
| tests | pytest cases on known curves and broken inputs |
| signoff | the configuration, the locked limits and the pending list |
| crossings | the configuration of the crossing corners, run by `make crossings` outside CI (doc/crossings.rst) |
| doc | the design review table, design notes and one note per design failure |
