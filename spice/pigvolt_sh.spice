* pigvolt_sh

.subckt pigvolt_sh vdd vddd vss vref trim0 trim1 trim2 trim3 trim4 clk rst_n sleep hold0 hold1 ready

* reference on the switched rail
xcore vddr vss vcore vbase casc out1 pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim vss low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
xamp vddr vss out1 out1 vcore vbase pgate casc pigvolt_amp
xstartup vddr vss pgate vcore casc low mirror out1 first bias pigvolt_startup

* header and sample
xheader vdd vss vddr hdr_g pigvolt_header
xsample vdd vss vcore vref smp_g smp_gb pigvolt_sample
* The n-well of the switch and the dummy sits on the pin. Its junction to the substrate is an
* estimate at 6 by 8 um of drawn well, kept here because the schematic check does not know the
* kit's ddnwpsub in a leaf.
xwell vref vss ddnwpsub w=6u l=8u

* level shifters and sequencer
xshift vdd vddd vss vddr hdr_off smp_open hdr_g smp_g smp_gb first bias running_d pigvolt_shift
xseq vddd vss clk rst_n sleep hold0 hold1 running_d hdr_off smp_open ready pigvolt_seq

.ends pigvolt_sh
