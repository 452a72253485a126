* ota: gf_ota alone, DC gain over the output swing

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

.include bench/bias.spice

* OTA supply ammeter
Viota vdd vdd_ota 0
xota vdd_ota 0 inp inn outp outn vbn vbp vcn vcp vcmfb gf_ota

* differential input about VCM
Vid vid 0 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5

* ideal CM loop, bench only
* clamp it to the rails: unclamped, the sweep can settle on a false point with VCMFB at kilovolts
Ecm vcmfb 0 vol='max(0, min(vdd, v(vbn) + 1e3*(0.5*(v(outp) + v(outn)) - v(vcm))))'

* tight tolerance: the gain is a slope of the sweep
.option reltol=1e-6

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
set noaskquit
* each point falls back to gmin stepping with the CM loop closed: about 10 s a corner
dc Vid -400u 400u 5u
let vod = v(outp) - v(outn)
let g = abs(deriv(vod))
let n = length(vod)
* swing edge, differential
let sw = 0.3
let gmin = 1e12
let g0 = 0
let dmin = 1e3
let iota = 0
let lo = 0
let hi = 0
let k = 2
* ends skipped: deriv is one-sided there
while k < n - 1
  let va = vod[k-1]
  let vb = vod[k]
  if abs(vb) <= sw
    if g[k] < gmin
      let gmin = g[k]
    end
  end
  if abs(vb) < dmin
    let dmin = abs(vb)
    let g0 = g[k]
    let iota = i(Viota)[k]
  end
  * gain at the swing edges, interpolated
  if va < -sw
    if vb >= -sw
      let ge = g[k-1] + (g[k] - g[k-1])*(-sw - va)/(vb - va)
      if ge < gmin
        let gmin = ge
      end
      let lo = 1
    end
  end
  if va <= sw
    if vb > sw
      let ge = g[k-1] + (g[k] - g[k-1])*(sw - va)/(vb - va)
      if ge < gmin
        let gmin = ge
      end
      let hi = 1
    end
  end
  let k = k + 1
end
* swing not reached: no gain over it to report
if lo * hi = 0
  let gmin = 1
end
* output range: the differential swing, either side of zero, over which the gain stays >= 60 dB
let rng = 10
let k = 2
while k < n - 1
  if g[k] < 1000
    if abs(vod[k]) < rng
      let rng = abs(vod[k])
    end
  end
  let k = k + 1
end
let a0_db = db(g0)
let a0_swing_db = db(gmin)
let iota_ua = iota*1e6
echo "a0_db = $&a0_db"
echo "a0_swing_db = $&a0_swing_db"
echo "iota_ua = $&iota_ua"
echo "range_60db_v = $&rng"
.endc
.end
