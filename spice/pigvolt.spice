* pigvolt

.subckt pigvolt vdd vss vref trim0 trim1 trim2 trim3 trim4
xcore vdd vss vref vbase casc out1 pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim vss low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
xamp vdd vss out1 out1 vref vbase pgate casc pigvolt_amp
xstartup vdd vss pgate vref casc low mirror out1 first bias pigvolt_startup
.ends pigvolt
