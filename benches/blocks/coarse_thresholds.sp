coarse_thresholds: the coarse thresholds with the comparator in the loop, against the main dac

.include ../../build/header.spice
.include ../../build/xschem/coarse_quantizer.spice

.param vres_bench=0.895 ton0=1 ton1=1 ton2=1 ton3=1 ton4=1 ton5=1
.param tedge=100p rin=50 rgate=100 rres=100 cload=3f

* the run starts from its operating point while tracking, so a 1 ns track gives the top plates
* of the block bench's 20 ns in less run time
.param tsample=1n

vdda vdda 0 {vdd}

* differential dc input, set for each probe
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
rinp vinp_src vin_p {rin}
rinn vinn_src vin_n {rin}

* bootstrap stand-in, vin + vdd while tracking, 0 after the sample edge
vtrack track 0 pwl(0 1 {tsample} 1 {tsample+tedge} 0)
bgatep gatep_src 0 v = (v(vin_p) + {vdd}) * v(track)
bgaten gaten_src 0 v = (v(vin_n) + {vdd}) * v(track)
rgatep gatep_src gate_p {rgate}
rgaten gaten_src gate_n {rgate}

* reservoir held on the bench reference
vres vres_src 0 {vres_bench}
rres vres_src vres {rres}
cres vres 0 16p

* logic, range release on the falling edge of the sample cycle
vhiz range_hiz 0 pwl(0 {vdd} {tsample+2.5n} {vdd} {tsample+2.5n+tedge} 0)
vcclk cclk 0 pulse(0 {vdd} {tsample+2.5n} {tedge} {tedge} {2.5n-tedge} 5n)
vcsw0 csw0 0 pwl(0 0 {ton0} 0 {ton0+tedge} {vdd})
vcsw1 csw1 0 pwl(0 0 {ton1} 0 {ton1+tedge} {vdd})
vcsw2 csw2 0 pwl(0 0 {ton2} 0 {ton2+tedge} {vdd})
vcsw3 csw3 0 pwl(0 0 {ton3} 0 {ton3+tedge} {vdd})
vcsw4 csw4 0 pwl(0 0 {ton4} 0 {ton4+tedge} {vdd})
vcsw5 csw5 0 pwl(0 0 {ton5} 0 {ton5+tedge} {vdd})

x1 vin_p vin_n gate_p gate_n vres cclk csw5 csw4 csw3 csw2 csw1 csw0 range_hiz ccmp_p ccmp_n vdda 0
+ coarse_quantizer
xloadp ccmp_p 0 cparasitic C={cload}
xloadn ccmp_n 0 cparasitic C={cload}

.csparam tsample={tsample} supply={vdd} vcm={vcm}
.control
set noaskquit
option method=gear reltol=1e-4

* 30 ps steps place a threshold 0.15 to 0.3 lsb higher than 5 ps steps, in a fifth of the time
let tmax = 30p
let lsb = 1.9056m
let vstep = 64 * lsb
let resolution = 0.25 * lsb
let reach = 40 * lsb
let margin = 0.08 * lsb
let most = 20
let half = supply / 2

* regeneration time constant of the latch at typ; only the number of runs depends on it
let tau = 45p

let worst = 0
let dac_worst = 0
let failed = 0
let runs = 0
let carried = 0
let i = 0
while i lt 15
  let k = i - 7
  let vk = k * vstep

  * path to threshold i with every earlier decision right: decision j raises the plate of
  * weight 4, 2 or 1 on the side it decides, csw2 to csw0 on the p side and csw5 to csw3 on the n side
  let expect = vector(4) * 0
  let rise = vector(6) * 0 + 1
  let node = 7
  let span = 4
  let j = 1
  while node ne i
    let up = i gt node
    let m = j - 1
    let expect[$&m] = up
    let bit = 3 * up + 3 - j
    let rise[$&bit] = tsample + 5n * j
    let node = node + (2 * up - 1) * span
    let span = span / 2
    let j = j + 1
  end
  let b = 0
  while b lt 6
    let tb = rise[b]
    alterparam ton$&b = $&tb
    let b = b + 1
  end
  reset
  save v(x1.top_p) v(x1.top_n) v(ccmp_p) v(x1.klatp) v(x1.klatn)
  let tclk = tsample + 5n * (j - 1) + 2.5n
  let tlook = tclk - 100p
  let tread = tclk + 1.2n
  let tstop = tread + 100p

  * a pair 10 mV either side first, which also gives the top plates' line; past the first
  * decision it is centred on the last such threshold's error, which the comparator's offset
  * mostly sets. Each further probe goes where the latch's split times at the bracket ends put
  * the flip (|input - flip| falls as exp(-split / tau)), and every decision narrows the bracket.
  let lo = 0
  let hi = 0
  let split_lo = 0
  let split_hi = 0
  let far = 0
  let split_far = 0
  let have_lo = 0
  let have_hi = 0
  let have_line = 0
  let width_last = 1
  let slow = 0
  let status = 0
  let probe = 0
  let centre = vk + (j gt 1) * carried * lsb
  if abs(centre - vk) gt reach - 10m
    let centre = vk + ((centre gt vk) - (centre lt vk)) * (reach - 10m)
  end
  let vtest = centre - 10m
  while status eq 0
    let vinp_dc = vcm + vtest / 2
    let vinn_dc = vcm - vtest / 2
    alter vinp dc = $&vinp_dc
    alter vinn dc = $&vinn_dc
    tran 5p $&tstop 0 $&tmax

    * a failed run leaves the sentinels
    let dtop = 1e9
    let lat = 1e9
    let out = 1e9
    let split = 1e9
    let topdiff = v(x1.top_p) - v(x1.top_n)
    let latdiff = v(x1.klatp) - v(x1.klatn)
    let latsize = abs(latdiff)
    meas tran dtop find topdiff at=$&tlook
    meas tran lat find latdiff at=$&tread
    meas tran out find v(ccmp_p) at=$&tread
    meas tran split when latsize=$&half td=$&tclk cross=1
    let path_wrong = 0
    let m = 1
    while m lt j
      let tearlier = tsample + 5n * m - 50p
      let early = 1e9
      meas tran early find v(ccmp_p) at=$&tearlier
      let mi = m - 1
      if (early gt 1e8) | ((early gt half) ne expect[$&mi])
        let path_wrong = path_wrong + 1
      end
      let m = m + 1
    end
    set dtop_text = "$&dtop"
    set lat_text = "$&lat"
    set out_text = "$&out"
    set split_text = "$&split"
    set wrong_text = "$&path_wrong"
    setplot const
    destroy all

    * results are kept in the const plot, every transient plot is dropped
    let runs = runs + 1
    let probe = probe + 1
    let dtop = $dtop_text
    let lat = $lat_text
    let out = $out_text
    let split = $split_text
    let path_wrong = $wrong_text
    let high = out gt half
    if (dtop gt 1e8) | (lat gt 1e8) | (out gt 1e8)
      let status = -1
    end
    if (status eq 0) & ((abs(lat) lt half) | (split gt 1e8) | ((lat lt 0) ne high))
      let status = -2
    end
    if (status eq 0) & (path_wrong gt 0)
      let status = -3
    end
    if (status eq 0) & high & have_lo
      if vtest le lo
        let status = -4
      end
    end
    if (status eq 0) & (high eq 0) & have_hi
      if vtest ge hi
        let status = -4
      end
    end
    if status eq 0
      if high
        if have_hi
          let far = hi
          let split_far = split_hi
        end
        let hi = vtest
        let split_hi = split
        let have_hi = 1
      else
        if have_lo
          let far = lo
          let split_far = split_lo
        end
        let lo = vtest
        let split_lo = split
        let have_lo = 1
      end
      if probe eq 1
        let vfirst = vtest
        let dfirst = dtop
      end
      if probe eq 2
        let slope = (dtop - dfirst) / (vtest - vfirst)
        let dac_error = (vfirst - dfirst / slope - vk) / lsb
        let have_line = 1
      end
    end

    * next probe
    if (status eq 0) & (probe eq 1)
      let vtest = centre + 10m
    end
    if (status eq 0) & (probe gt 1) & (have_lo & have_hi)
      let width = hi - lo
      if width lt resolution
        let status = 1
      end
      if (status eq 0) & (probe ge most)
        let status = -6
      end
      if status eq 0
        let ratio = exp((split_hi - split_lo) / tau)
        let flip = (lo + ratio * hi) / (1 + ratio)
        if flip - lo gt hi - flip
          let vtest = flip - margin
        else
          let vtest = flip + margin
        end

        * a flip placed near one end: one probe just inside the resolution from it can close
        if hi - flip lt 0.88 * resolution
          let vtest = hi - 0.96 * resolution
        end
        if flip - lo lt 0.88 * resolution
          let vtest = lo + 0.96 * resolution
        end

        * halve instead after two placed probes that each left more than 3/4 of the bracket
        let slow = (slow + 1) * (width gt 0.75 * width_last)
        if slow ge 2
          let vtest = (lo + hi) / 2
          let slow = 0
        end
        let edge = width / 20
        if edge gt resolution / 2
          let edge = resolution / 2
        end
        let vtest = vtest + (vtest lt lo + edge) * (lo + edge - vtest)
        let vtest = vtest - (vtest gt hi - edge) * (vtest - hi + edge)
        let width_last = width
      end
    end

    * one side only: extrapolate the flip from the two nearest probes and go past it
    if (status eq 0) & (probe gt 1) & (have_lo ne have_hi)
      if have_lo
        let near = lo
        let split_near = split_lo
        let outward = 1
      else
        let near = hi
        let split_near = split_hi
        let outward = -1
      end
      if abs(near - vk) ge reach - resolution
        let status = -5
      else
        let ratio = exp((split_near - split_far) / tau)
        if ratio gt 1.001
          let flip = (ratio * near - far) / (ratio - 1)
        else
          let flip = near + outward * 16 * lsb
        end
        let vtest = flip + outward * 0.5 * lsb
        if outward * (vtest - near) lt 0.5 * lsb
          let vtest = near + outward * 0.5 * lsb
        end
        if abs(vtest - vk) gt reach
          let vtest = vk + outward * reach
        end
      end
    end
  end

  if have_line
    echo "coarse_dac_error_lsb_k$&i = $&dac_error"
    if abs(dac_error) gt abs(dac_worst)
      let dac_worst = dac_error
    end
  end
  if status eq 1
    let err = ((lo + hi) / 2 - vk) / lsb
    let bracket = (hi - lo) / lsb
    echo "coarse_threshold_error_lsb_k$&i = $&err"
    echo "threshold k$&i: bracket $&bracket lsb after $&probe runs"
    if abs(err) gt abs(worst)
      let worst = err
    end
    if j gt 1
      let carried = err
    end
  else
    let failed = failed + 1
    if status eq -1
      echo "threshold k$&i failed: the run at $&vtest V ended early"
    end
    if status eq -2
      echo "threshold k$&i failed: the latch had not decided at $&vtest V"
    end
    if status eq -3
      echo "threshold k$&i failed: an earlier decision of the path was wrong at $&vtest V"
    end
    if status eq -4
      echo "threshold k$&i failed: the decision is not monotonic in the input at $&vtest V"
    end
    if status eq -5
      echo "threshold k$&i failed: no flip within 40 lsb"
    end
    if status eq -6
      echo "threshold k$&i failed: the bracket did not close in $&most runs"
    end
  end
  let i = i + 1
end
echo "coarse_dac_error_lsb_worst = $&dac_worst"
if failed eq 0
  echo "coarse_threshold_error_lsb_worst = $&worst"
end
echo "coarse_thresholds_failed = $&failed"
echo "coarse_threshold_runs = $&runs"
.endc
.end
