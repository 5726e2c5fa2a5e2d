pigvolt start-up sensor copy against its sink in operation
.include spice/pigvolt.spice
.param stop=500u
vsupply source 0 pwl(0 0 10u {vdd})
rsupply source vdd 10
rtrim0 source trim0 10k
rtrim1 source trim1 10k
rtrim2 source trim2 10k
rtrim3 source trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
vstop stopnode 0 {stop}
.tran 1u {stop}
.control
save v(vref) v(stopnode) @n.xdut.xstartup.xmns.nsg13_hv_nmos[ids]
+ @q.xdut.xcore.xq1a.qnpn13g2[ic] @q.xdut.xcore.xq1b.qnpn13g2[ic]
+ @q.xdut.xcore.xq1c.qnpn13g2[ic] @q.xdut.xcore.xq1d.qnpn13g2[ic]
run
* The copy has the w/l of one mirror device on pgate, so the current it can carry is the
* whole Q1 branch. In operation it sits in triode and passes only the sink current.
let i_copy = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
+ + @q.xdut.xcore.xq1c.qnpn13g2[ic] + @q.xdut.xcore.xq1d.qnpn13g2[ic]
let i_sink = @n.xdut.xstartup.xmns.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(vref) i_copy i_sink
let stop_value = v(stopnode)[0]
echo "stop = $&stop_value" > comparator_params.txt
.endc
.end
