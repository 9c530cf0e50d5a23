* trimdac: all 63 trim codes in one run (operating points, unity gain, level vin).
* code k = (1 - 2 trim_sign) * (16 trim4 + 8 trim3 + 4 trim2 + 2 trim1 + trim0)
* span_mv: the smaller of the offset moved by codes +31 and -31 (signed by direction);
* step_mv: the largest change of offset between neighbouring codes.
.include spice/ota4.spice
.include spice/refbuf.spice
.include benches/fixture.sp
vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf
.control
op
let vv = v(vdd)
set vhi = "$&vv"
setplot const
let vos = vector(63)*0
let done = vector(63)*0
foreach s 0 1
 foreach b4 0 1
  foreach b3 0 1
   foreach b2 0 1
    foreach b1 0 1
     foreach b0 0 1
      let mag = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
      let idx = 31 + (1 - 2*$s)*mag
      set ix = "$&idx"
      if (mag > 0) | ($s = 0)
       let vs = $s*$vhi
       let v4 = $b4*$vhi
       let v3 = $b3*$vhi
       let v2 = $b2*$vhi
       let v1 = $b1*$vhi
       let v0 = $b0*$vhi
       alter vts dc = $&vs
       alter vt4 dc = $&v4
       alter vt3 dc = $&v3
       alter vt2 dc = $&v2
       alter vt1 dc = $&v1
       alter vt0 dc = $&v0
       op
       let vos[$ix] = (v(out) - v(inp))*1e3
       let done[$ix] = 1
      end
     end
    end
   end
  end
 end
end
setplot const
let ndone = mean(done)*length(done)
echo "codes_run = $&ndone"
let up = vos[62] - vos[31]
let dn = vos[31] - vos[0]
let span_mv = up
if dn < up
 let span_mv = dn
end
let steps = abs(vos[1,62] - vos[0,61])
let step_mv = maximum(steps)
echo "span_mv = $&span_mv"
echo "step_mv = $&step_mv"
echo "span_up_mv = $&up"
echo "span_down_mv = $&dn"
.endc
.end
