* blocks/bias: margins and output currents of the bias cell, and the iref pin voltage.
* The whole buffer at its operating point, so each branch carries its real load; margin is
* |vds| - |vdsat| of each device, the smallest printed. The iref pin must stay at or below
* vdd - 0.35 V so that an on-chip PMOS source can feed it.
.include spice/ota4.spice
.include spice/refbuf.spice
.include benches/fixture.sp
vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf
.control
op

* a device that cannot be read keeps the -1 V set before it, so the bench fails
let worst = 10
foreach d xmn1 xmn2 xmn3
 set pv = "@m.xdut.xb.{$d}.msky130_fd_pr__nfet_01v8[vds]"
 set ps = "@m.xdut.xb.{$d}.msky130_fd_pr__nfet_01v8[vdsat]"
 let mg = -1
 let mg = abs($pv) - abs($ps)
 if mg < worst
  let worst = mg
 end
end
foreach d xmn1c xmn2c xmn3c
 set pv = "@m.xdut.xb.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]"
 set ps = "@m.xdut.xb.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
 let mg = -1
 let mg = abs($pv) - abs($ps)
 if mg < worst
  let worst = mg
 end
end
foreach d xmp1 xmpb1 xmpb1c xmpbt xmpbtc
 set pv = "@m.xdut.xb.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]"
 set ps = "@m.xdut.xb.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
 let mg = -1
 let mg = abs($pv) - abs($ps)
 if mg < worst
  let worst = mg
 end
end

let hr = v(vdd) - v(iref)
let vi = v(iref)
let i1 = abs(@m.xdut.xb.xmpb1c.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ir = abs(@m.xdut.xb.xmn3c.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let it = abs(@m.xdut.xb.xmpbtc.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ratio = i1/ir
echo "bias_margin_v = $&worst"
echo "iref_v = $&vi"
echo "iref_headroom_v = $&hr"
echo "ib1_ua = $&i1"
echo "ibr_ua = $&ir"
echo "ibt_ua = $&it"
echo "ib1_to_ibr = $&ratio"
.endc
.end
