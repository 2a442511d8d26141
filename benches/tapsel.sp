* ============================================================================
* tapsel.sp    wb_tapsel outputs over the four gain codes
* ============================================================================
* The codes 00, 01, 10 and 11 are held for 1 us each, and every output is
* read near the end of its code. A level counts as right only within 10 %
* of its expected rail.

* supplies and codes
Vavdd  AVDD      0 {vdd}
Vsel0  GAIN_SEL0 0 pulse(0 {vdd} 1u 1n 1n 1u 2u)
Vsel1  GAIN_SEL1 0 pulse(0 {vdd} 2u 1n 1n 2u 4u)

* load of the steering and sense switch gates in the core
Xdut   AVDD 0 GAIN_SEL1 GAIN_SEL0 SEL4 SEL4_N SEL8 SEL8_N SEL16 SEL16_N wb_tapsel
C4     SEL4    0 20f
C4n    SEL4_N  0 20f
C8     SEL8    0 20f
C8n    SEL8_N  0 20f
C16    SEL16   0 20f
C16n   SEL16_N 0 20f

.control
set num_threads=1
save v(avdd) v(sel4) v(sel4_n) v(sel8) v(sel8_n) v(sel16) v(sel16_n)
tran 1n 4u

* read on a uniform 1 ns grid, so that a code's sample is an index
linearize v(avdd) v(sel4) v(sel4_n) v(sel8) v(sel8_n) v(sel16) v(sel16_n)

* expected levels of SEL4, SEL8 and SEL16 for codes 00, 01, 10, 11
compose want4  values 1 0 0 0
compose want8  values 0 1 0 0
compose want16 values 0 0 1 1

let high = 0.9 * v(avdd)[0]
let low = 0.1 * v(avdd)[0]
let wrong = 0
let code = 0
while code < 4
  let at = code * 1000 + 900
  let s4 = v(sel4)[at]
  let s4n = v(sel4_n)[at]
  let s8 = v(sel8)[at]
  let s8n = v(sel8_n)[at]
  let s16 = v(sel16)[at]
  let s16n = v(sel16_n)[at]
  let w4 = want4[code]
  let w8 = want8[code]
  let w16 = want16[code]
  let wrong = wrong + w4 * (s4 lt high) + (1 - w4) * (s4 gt low)
  let wrong = wrong + w4 * (s4n gt low) + (1 - w4) * (s4n lt high)
  let wrong = wrong + w8 * (s8 lt high) + (1 - w8) * (s8 gt low)
  let wrong = wrong + w8 * (s8n gt low) + (1 - w8) * (s8n lt high)
  let wrong = wrong + w16 * (s16 lt high) + (1 - w16) * (s16 gt low)
  let wrong = wrong + w16 * (s16n gt low) + (1 - w16) * (s16n lt high)
  let code = code + 1
end
echo "wrong_outputs = $&wrong"
.endc
.end
