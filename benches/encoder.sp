* kayo encoder bubble testbench

* Supplies, the encoder on its own source for its power
Vdd vdd 0 {vdd}
Venc venc 0 {vdd}
.csparam supply={vdd}

* Flip-flop output stages, one kit inverter a tap
* Every source is rewritten by the control section, so the thermometer it drives is inverted once.
Vs1 s1 0 pwl(0 0 1n 0)
Vs2 s2 0 pwl(0 0 1n 0)
Vs3 s3 0 pwl(0 0 1n 0)
Vs4 s4 0 pwl(0 0 1n 0)
Vs5 s5 0 pwl(0 0 1n 0)
Vs6 s6 0 pwl(0 0 1n 0)
Vs7 s7 0 pwl(0 0 1n 0)
Vs8 s8 0 pwl(0 0 1n 0)
Vs9 s9 0 pwl(0 0 1n 0)
Vs10 s10 0 pwl(0 0 1n 0)
Vs11 s11 0 pwl(0 0 1n 0)
Vs12 s12 0 pwl(0 0 1n 0)
Vs13 s13 0 pwl(0 0 1n 0)
Vs14 s14 0 pwl(0 0 1n 0)
Vs15 s15 0 pwl(0 0 1n 0)
Xf1 i1 s1 vdd 0 sg13g2_inv_1
Xf2 i2 s2 vdd 0 sg13g2_inv_1
Xf3 i3 s3 vdd 0 sg13g2_inv_1
Xf4 i4 s4 vdd 0 sg13g2_inv_1
Xf5 i5 s5 vdd 0 sg13g2_inv_1
Xf6 i6 s6 vdd 0 sg13g2_inv_1
Xf7 i7 s7 vdd 0 sg13g2_inv_1
Xf8 i8 s8 vdd 0 sg13g2_inv_1
Xf9 i9 s9 vdd 0 sg13g2_inv_1
Xf10 i10 s10 vdd 0 sg13g2_inv_1
Xf11 i11 s11 vdd 0 sg13g2_inv_1
Xf12 i12 s12 vdd 0 sg13g2_inv_1
Xf13 i13 s13 vdd 0 sg13g2_inv_1
Xf14 i14 s14 vdd 0 sg13g2_inv_1
Xf15 i15 s15 vdd 0 sg13g2_inv_1

* Encoder and its 20 fF loads
Xenc i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 d0 d1 d2 d3 venc 0 kayo_encoder
XL0 d0 0 cparasitic C=20f
XL1 d1 0 cparasitic C=20f
XL2 d2 0 cparasitic C=20f
XL3 d3 0 cparasitic C=20f

.control
* Vectors are 16 clean codes, then every code c with one tap k inverted where k <= c-2 or k >= c+3,
* then ten 5 ns samples alternating codes 0 and 15 for power at 200 MS/s.
let step = 10p
let hold = 2n
let period = 5n
let edge = 100p
let bubbles = 0
let c = 0
while c lt 16
  let k = 1
  while k lt 16
    if (k le c - 2) or (k ge c + 3)
      let bubbles = bubbles + 1
    end
    let k = k + 1
  end
  let c = c + 1
end
let tests = 16 + bubbles
let total = tests + 10
let code = vector(total)
let flip = vector(total) * 0
let start = vector(total)

* list the vectors
let n = 0
while n lt 16
  let code[n] = n
  let start[n] = n * hold
  let n = n + 1
end
let c = 0
while c lt 16
  let k = 1
  while k lt 16
    if (k le c - 2) or (k ge c + 3)
      let code[n] = c
      let flip[n] = k
      let start[n] = n * hold
      let n = n + 1
    end
    let k = k + 1
  end
  let c = c + 1
end
while n lt total
  let code[n] = 15 * ((n - tests) % 2)
  let start[n] = tests * hold + (n - tests) * period
  let n = n + 1
end
let tstop = tests * hold + 10 * period

* write each driver's waveform
let k = 1
while k lt 16
  let wave = vector(4 * total)
  let n = 0
  let last = supply
  while n lt total
    let level = (k le code[n])
    if flip[n] eq k
      let level = 1 - level
    end
    let wave[4 * n] = start[n]
    let wave[4 * n + 1] = last
    let wave[4 * n + 2] = start[n] + edge
    let wave[4 * n + 3] = supply * (1 - level)
    let last = supply * (1 - level)
    let n = n + 1
  end
  let wave[0] = 0
  alter vs$&k pwl = wave
  let k = k + 1
end

* run
save i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 d0 d1 d2 d3 venc#branch
tran $&step $&tstop 0 50p
let ran = 0
let ran = time[length(time) - 1] ge tstop - step
if ran eq 0
  echo encoder transient stopped early so no figures
  quit
end
linearize
let points = length(time)
let half = supply / 2

* mark threshold crossings at the encoder inputs and outputs
let incross = vector(points - 1) * 0
let k = 1
while k lt 16
  let high = v(i$&k) gt half
  let incross = incross + abs(high[1, points - 1] - high[0, points - 2])
  let k = k + 1
end
let outcross = vector(points - 1) * 0
let b = 0
while b lt 4
  let high = v(d$&b) gt half
  let outcross = outcross + abs(high[1, points - 1] - high[0, points - 2])
  let b = b + 1
end
let after = time[1, points - 1]
let intime = (incross gt 0) * after
let outtime = (outcross gt 0) * after

* sample every vector at its end and compare
let applied = 0
let powered = 0
let bubble_errors = 0
let lsb_errors = 0
let clean_errors = 0
let delay = 0
let n = 0
while n lt total
  if n lt tests
    let finish = start[n] + hold
  else
    let finish = start[n] + period
  end
  let first = floor(start[n] / step + 0.5) + 1
  let index = floor(finish / step + 0.5) - 4
  let good = 1
  let k = 1
  while k lt 16
    let want = (k le code[n])
    if flip[n] eq k
      let want = 1 - want
    end
    if (v(i$&k)[index] gt half) ne want
      let good = 0
    end
    let k = k + 1
  end
  if n lt tests
    let applied = applied + good
  else
    let powered = powered + good
  end
  let bit3 = v(d3)[index] gt half
  let bit2 = v(d2)[index] gt half
  let bit1 = v(d1)[index] gt half
  let bit0 = v(d0)[index] gt half
  let upper = (bit3 ne floor(code[n] / 8)) or (bit2 ne (floor(code[n] / 4) % 2))
  let lower = (bit1 ne (floor(code[n] / 2) % 2)) or (bit0 ne (code[n] % 2))
  if n lt 16
    let clean_errors = clean_errors + (upper or lower)
  end
  if (n ge 16) and (n lt tests)
    let bubble_errors = bubble_errors + upper
    let lsb_errors = lsb_errors + lower
  end
  let settle = vecmax(outtime[first - 1, index - 1]) - vecmax(intime[first - 1, index - 1])
  if settle gt delay
    let delay = settle
  end
  let n = n + 1
end

* average encoder supply power over the last eight samples at 200 MS/s
let from = floor((tests * hold + 2 * period) / step + 0.5)
let power = -mean(i(venc)[from, points - 1]) * supply

* report only when every vector was applied as intended
echo vectors = $&applied
if (applied eq tests) and (powered eq 10)
  let delay_ns = delay * 1e9
  let power_uw = power * 1e6
  echo bubble_vectors = $&bubbles
  echo bubble_errors = $&bubble_errors
  echo clean_errors = $&clean_errors
  echo bubble_lsb_errors = $&lsb_errors
  echo delay_ns = $&delay_ns
  echo power_uw = $&power_uw
else
  echo encoder inputs differ from the intended vectors so no figures
end
.endc

.end
