pigvolt header drop, leakage and draw
* One header is on, at its lowest allowed gate level, and carries 3 uA. The other is off at 3.6 V
* with its gate at its supply and the reference's rail dead.
vsupply vdd 0 {vdd}
bheader hdr_g 0 v=max(0, v(vdd)-3.2)
xheader vdd 0 vddr hdr_g pigvolt_header
iload vddr 0 3u

vsupplyoff vddoff 0 3.6
xoff vddoff 0 dead vddoff pigvolt_header
vdead dead 0 0

.control
op
let drop = v(vdd)-v(vddr)
let drop_mv = drop*1e3
let on_kohm = drop/3e-6/1e3
let cascode_v = v(xheader.cascode)
let leakage_pa = i(vdead)*1e12
let draw_pa = -i(vsupplyoff)*1e12
let off_cascode_v = v(xoff.cascode)
let off_middle_v = v(xoff.middle)
echo "header_drop_mv = $&drop_mv"
echo "header_on_kohm = $&on_kohm"
echo "header_cascode_v = $&cascode_v"
echo "header_off_leakage_pa = $&leakage_pa"
echo "header_off_draw_pa = $&draw_pa"
echo "header_off_cascode_v = $&off_cascode_v"
echo "header_off_middle_v = $&off_middle_v"
.endc
.end
