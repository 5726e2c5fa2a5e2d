* pigvolt_seq in d_cosim

.subckt pigvolt_seq vddd vss clk rst_n sleep hold0 hold1 running_d hdr_off smp_open ready

.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/pigvolt_seq.vvp"]
.model seq_in adc_bridge in_low=-1m in_high=1m rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10n t_fall=10n

* inputs against half of vddd
bhalf half vss v=0.5*v(vddd,vss)
ainputs [%vd(clk half) %vd(rst_n half) %vd(sleep half) %vd(hold0 half) %vd(hold1 half) %vd(running_d half)]
+ [dclk drst_n dsleep dhold0 dhold1 drunning_d] seq_in

arunning [dclk drst_n dsleep dhold0 dhold1 drunning_d] [dhdr_off dsmp_open dready] seq_rtl

* outputs
* dac_bridge takes its levels as fixed numbers, so it drives 0 to 1 V and a behavioural
* source scales that by vddd, which keeps the outputs on the supply as it moves
aoutputs [dhdr_off dsmp_open dready] [unit_hdr_off unit_smp_open unit_ready] seq_out
bhdr_off hdr_off vss v=v(unit_hdr_off)*v(vddd,vss)
bsmp_open smp_open vss v=v(unit_smp_open)*v(vddd,vss)
bready ready vss v=v(unit_ready)*v(vddd,vss)

.ends pigvolt_seq
