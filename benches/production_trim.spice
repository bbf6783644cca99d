* PRODUCTION TRIM
* Included by every bench that needs trimmed codes. The bench drives the code pins from
* sources vb0 to vb3 and vc0 to vc2 of value {bitK*vcode} and {cbitK*vcode}, feeds stage 1
* from vdd1, and drives the input pin rfin from an ac 1 source through 50 ohm.
* The codes found are left as parameters, so that the last reset returns the circuit to
* the corner's supply and temperature with the codes held.

.control
* Every vector of the procedure is made before the first analysis, in the constant plot,
* so that destroy all after each run leaves it.
let vcorner = 0
let target = 1.8e-3
let current = vector(16) * 0
let reflection = vector(8) * 0
let lo = 0
let hi = 15
let step = 0
let code = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let c0 = 0
let c1 = 0
let c2 = 0
let bias_code = 0
let cap_code = 0
let istage1_ma = 0
let istage1_error_pct = 0
let s11_trim_db = 0
op
let vcorner = v(vdd)
destroy all

* BIAS CODE
* Four halvings bound the code whose current crosses the target, then an end that the
* halvings never reached (code 0 or 15) is read, so both ends are known.
while step < 6
  if step < 4
    let code = floor((lo + hi) / 2)
  end
  if step = 4
    let code = lo
  end
  if step = 5
    let code = hi
  end
  if current[code] = 0
    let b0 = floor(code) - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    let b3 = floor(code / 8)
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam bit3 = $&b3
    alterparam vcode = 1.2
    reset
    alter vdd dc = 1.2
    alter vdd1 dc = 1.2
    option temp = 27
    tran 0.1n 20n
    meas tran trim_current avg i(vdd1) from=10n to=20n
    let current[code] = -trim_current
    destroy all
  end
  if step < 4
    if current[code] < target
      let lo = code
    else
      let hi = code
    end
  end
  let step = step + 1
end
let bias_code = lo
if abs(current[hi] - target) < abs(current[lo] - target)
  let bias_code = hi
end
let istage1_ma = current[bias_code] * 1e3
let istage1_error_pct = 100 * (current[bias_code] - target) / target

* CAP CODE
let b0 = floor(bias_code) - 2 * floor(bias_code / 2)
let b1 = floor(bias_code / 2) - 2 * floor(bias_code / 4)
let b2 = floor(bias_code / 4) - 2 * floor(bias_code / 8)
let b3 = floor(bias_code / 8)
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
alterparam bit3 = $&b3
let code = 0
while code < 8
  let c0 = floor(code) - 2 * floor(code / 2)
  let c1 = floor(code / 2) - 2 * floor(code / 4)
  let c2 = floor(code / 4)
  alterparam cbit0 = $&c0
  alterparam cbit1 = $&c1
  alterparam cbit2 = $&c2
  alterparam vcode = 1.2
  reset
  alter vdd dc = 1.2
  alter vdd1 dc = 1.2
  option temp = 27
  ac lin 1 7e9 7e9
  let reflection[code] = mag(2 * v(rfin) - 1)
  destroy all
  let code = code + 1
end
let cap_code = 0
let code = 1
while code < 8
  if reflection[code] < reflection[cap_code]
    let cap_code = code
  end
  let code = code + 1
end
let s11_trim_db = 20 * log10(reflection[cap_code])

* HOLD THE CODES
let c0 = floor(cap_code) - 2 * floor(cap_code / 2)
let c1 = floor(cap_code / 2) - 2 * floor(cap_code / 4)
let c2 = floor(cap_code / 4)
alterparam cbit0 = $&c0
alterparam cbit1 = $&c1
alterparam cbit2 = $&c2
alterparam vcode = $&vcorner
reset
echo "bias_code = $&bias_code"
echo "cap_code = $&cap_code"
echo "istage1_ma = $&istage1_ma"
echo "istage1_error_pct = $&istage1_error_pct"
echo "s11_trim_db = $&s11_trim_db"
.endc
