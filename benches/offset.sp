* offset: V(out) - V(inp) in unity gain at code 0, operating point (each mismatch sample)
.include spice/ota4.spice
.include spice/refbuf.spice
.include benches/fixture.sp
vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf
.control
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
