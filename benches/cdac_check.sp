cdac capacitance of every driven net to top

* top driven, every other net grounded through a current probe
Vtop top 0 dc {vref} ac 1
Vss vss 0 0
Vb9 b9 0 0
Vb8 b8 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vbd bd 0 0
Vbh bh 0 0
* bm floats as in calibration, the resistor only sets its operating point
Rbm bm 0 1e12
Vt9_6 t9_6 0 0
Vt9_5 t9_5 0 0
Vt9_4 t9_4 0 0
Vt9_3 t9_3 0 0
Vt9_2 t9_2 0 0
Vt9_1 t9_1 0 0
Vt9_0 t9_0 0 0
Vt8_6 t8_6 0 0
Vt8_5 t8_5 0 0
Vt8_4 t8_4 0 0
Vt8_3 t8_3 0 0
Vt8_2 t8_2 0 0
Vt8_1 t8_1 0 0
Vt8_0 t8_0 0 0
Vt7_6 t7_6 0 0
Vt7_5 t7_5 0 0
Vt7_4 t7_4 0 0
Vt7_3 t7_3 0 0
Vt7_2 t7_2 0 0
Vt7_1 t7_1 0 0
Vt7_0 t7_0 0 0
Vt6_6 t6_6 0 0
Vt6_5 t6_5 0 0
Vt6_4 t6_4 0 0
Vt6_3 t6_3 0 0
Vt6_2 t6_2 0 0
Vt6_1 t6_1 0 0
Vt6_0 t6_0 0 0
Vt5_6 t5_6 0 0
Vt5_5 t5_5 0 0
Vt5_4 t5_4 0 0
Vt5_3 t5_3 0 0
Vt5_2 t5_2 0 0
Vt5_1 t5_1 0 0
Vt5_0 t5_0 0 0

Xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd bh bm
+ t9_6 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t8_6 t8_5 t8_4 t8_3 t8_2 t8_1 t8_0
+ t7_6 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t6_6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0
+ t5_6 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
+ vss cdac

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitance in fF of each net
foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t9_6 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t8_6 t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 t7_6 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t6_6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 t5_6 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
  let c_$net = mag(i(v$net)) / omega * 1e15
end
let c_bh = mag(i(vbh)) / omega * 1e15
let top_pf = mag(i(vtop)) / omega * 1e12

* unit from the whole main array, trim unit from all five trim arrays
let main = c_b9 + c_b8 + c_b7 + c_b6 + c_b5 + c_b4 + c_b3 + c_b2 + c_b1 + c_b0 + c_bd
let trim = 0
foreach net t9_6 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t8_6 t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 t7_6 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t6_6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 t5_6 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
  let trim = trim + c_$net
end
let unit_ff = main / 984
let trim_unit_ff = trim / 635
let lsb = (main + 64 * trim_unit_ff * 5) / 1024
let trim_unit_lsb = trim_unit_ff / lsb

* largest change between adjacent trim words, where setting bit j clears the bits below it
let trim_step_ff = 0
foreach k 9 8 7 6 5
  let below = 0
  foreach j 0 1 2 3 4 5 6
    let change = abs(c_t{$k}_$j - below)
    if change > trim_step_ff
      let trim_step_ff = change
    end
    let below = below + c_t{$k}_$j
  end
end
let trim_step_lsb = trim_step_ff / lsb

* half-step element against the mean trim unit
let half_step_ratio = c_bh / trim_unit_ff

* weights in units as drawn, trims left out
let weight_c9 = c_b9 / unit_ff
let weight_c8 = c_b8 / unit_ff
let weight_c7 = c_b7 / unit_ff
let weight_c6 = c_b6 / unit_ff
let weight_c5 = c_b5 / unit_ff
let weight_c4 = c_b4 / unit_ff
let weight_c3 = c_b3 / unit_ff
let weight_c2 = c_b2 / unit_ff
let weight_c1 = c_b1 / unit_ff
let weight_c0 = c_b0 / unit_ff
let weight_cd = c_bd / unit_ff

* count check, every net within half a unit of its drawn count
* the main nets are counted against the 32 units of C0 to C4 and the dummy, so a unit missing from C9 cannot hide in the mean
let unit_low = (c_b4 + c_b3 + c_b2 + c_b1 + c_b0 + c_bd) / 32
let count_errors = 0
if abs(c_b9 / unit_low - 504) > 0.5
  let count_errors = count_errors + 1
  echo b9 drawn 504 units
end
if abs(c_b8 / unit_low - 248) > 0.5
  let count_errors = count_errors + 1
  echo b8 drawn 248 units
end
if abs(c_b7 / unit_low - 120) > 0.5
  let count_errors = count_errors + 1
  echo b7 drawn 120 units
end
if abs(c_b6 / unit_low - 56) > 0.5
  let count_errors = count_errors + 1
  echo b6 drawn 56 units
end
if abs(c_b5 / unit_low - 24) > 0.5
  let count_errors = count_errors + 1
  echo b5 drawn 24 units
end
if abs(c_b4 / unit_low - 16) > 0.5
  let count_errors = count_errors + 1
  echo b4 drawn 16 units
end
if abs(c_b3 / unit_low - 8) > 0.5
  let count_errors = count_errors + 1
  echo b3 drawn 8 units
end
if abs(c_b2 / unit_low - 4) > 0.5
  let count_errors = count_errors + 1
  echo b2 drawn 4 units
end
if abs(c_b1 / unit_low - 2) > 0.5
  let count_errors = count_errors + 1
  echo b1 drawn 2 units
end
if abs(c_b0 / unit_low - 1) > 0.5
  let count_errors = count_errors + 1
  echo b0 drawn 1 units
end
if abs(c_bd / unit_low - 1) > 0.5
  let count_errors = count_errors + 1
  echo bd drawn 1 units
end
if abs(c_t9_6 / trim_unit_ff - 64) > 0.5
  let count_errors = count_errors + 1
  echo t9_6 drawn 64 trim units
end
if abs(c_t9_5 / trim_unit_ff - 32) > 0.5
  let count_errors = count_errors + 1
  echo t9_5 drawn 32 trim units
end
if abs(c_t9_4 / trim_unit_ff - 16) > 0.5
  let count_errors = count_errors + 1
  echo t9_4 drawn 16 trim units
end
if abs(c_t9_3 / trim_unit_ff - 8) > 0.5
  let count_errors = count_errors + 1
  echo t9_3 drawn 8 trim units
end
if abs(c_t9_2 / trim_unit_ff - 4) > 0.5
  let count_errors = count_errors + 1
  echo t9_2 drawn 4 trim units
end
if abs(c_t9_1 / trim_unit_ff - 2) > 0.5
  let count_errors = count_errors + 1
  echo t9_1 drawn 2 trim units
end
if abs(c_t9_0 / trim_unit_ff - 1) > 0.5
  let count_errors = count_errors + 1
  echo t9_0 drawn 1 trim units
end
if abs(c_t8_6 / trim_unit_ff - 64) > 0.5
  let count_errors = count_errors + 1
  echo t8_6 drawn 64 trim units
end
if abs(c_t8_5 / trim_unit_ff - 32) > 0.5
  let count_errors = count_errors + 1
  echo t8_5 drawn 32 trim units
end
if abs(c_t8_4 / trim_unit_ff - 16) > 0.5
  let count_errors = count_errors + 1
  echo t8_4 drawn 16 trim units
end
if abs(c_t8_3 / trim_unit_ff - 8) > 0.5
  let count_errors = count_errors + 1
  echo t8_3 drawn 8 trim units
end
if abs(c_t8_2 / trim_unit_ff - 4) > 0.5
  let count_errors = count_errors + 1
  echo t8_2 drawn 4 trim units
end
if abs(c_t8_1 / trim_unit_ff - 2) > 0.5
  let count_errors = count_errors + 1
  echo t8_1 drawn 2 trim units
end
if abs(c_t8_0 / trim_unit_ff - 1) > 0.5
  let count_errors = count_errors + 1
  echo t8_0 drawn 1 trim units
end
if abs(c_t7_6 / trim_unit_ff - 64) > 0.5
  let count_errors = count_errors + 1
  echo t7_6 drawn 64 trim units
end
if abs(c_t7_5 / trim_unit_ff - 32) > 0.5
  let count_errors = count_errors + 1
  echo t7_5 drawn 32 trim units
end
if abs(c_t7_4 / trim_unit_ff - 16) > 0.5
  let count_errors = count_errors + 1
  echo t7_4 drawn 16 trim units
end
if abs(c_t7_3 / trim_unit_ff - 8) > 0.5
  let count_errors = count_errors + 1
  echo t7_3 drawn 8 trim units
end
if abs(c_t7_2 / trim_unit_ff - 4) > 0.5
  let count_errors = count_errors + 1
  echo t7_2 drawn 4 trim units
end
if abs(c_t7_1 / trim_unit_ff - 2) > 0.5
  let count_errors = count_errors + 1
  echo t7_1 drawn 2 trim units
end
if abs(c_t7_0 / trim_unit_ff - 1) > 0.5
  let count_errors = count_errors + 1
  echo t7_0 drawn 1 trim units
end
if abs(c_t6_6 / trim_unit_ff - 64) > 0.5
  let count_errors = count_errors + 1
  echo t6_6 drawn 64 trim units
end
if abs(c_t6_5 / trim_unit_ff - 32) > 0.5
  let count_errors = count_errors + 1
  echo t6_5 drawn 32 trim units
end
if abs(c_t6_4 / trim_unit_ff - 16) > 0.5
  let count_errors = count_errors + 1
  echo t6_4 drawn 16 trim units
end
if abs(c_t6_3 / trim_unit_ff - 8) > 0.5
  let count_errors = count_errors + 1
  echo t6_3 drawn 8 trim units
end
if abs(c_t6_2 / trim_unit_ff - 4) > 0.5
  let count_errors = count_errors + 1
  echo t6_2 drawn 4 trim units
end
if abs(c_t6_1 / trim_unit_ff - 2) > 0.5
  let count_errors = count_errors + 1
  echo t6_1 drawn 2 trim units
end
if abs(c_t6_0 / trim_unit_ff - 1) > 0.5
  let count_errors = count_errors + 1
  echo t6_0 drawn 1 trim units
end
if abs(c_t5_6 / trim_unit_ff - 64) > 0.5
  let count_errors = count_errors + 1
  echo t5_6 drawn 64 trim units
end
if abs(c_t5_5 / trim_unit_ff - 32) > 0.5
  let count_errors = count_errors + 1
  echo t5_5 drawn 32 trim units
end
if abs(c_t5_4 / trim_unit_ff - 16) > 0.5
  let count_errors = count_errors + 1
  echo t5_4 drawn 16 trim units
end
if abs(c_t5_3 / trim_unit_ff - 8) > 0.5
  let count_errors = count_errors + 1
  echo t5_3 drawn 8 trim units
end
if abs(c_t5_2 / trim_unit_ff - 4) > 0.5
  let count_errors = count_errors + 1
  echo t5_2 drawn 4 trim units
end
if abs(c_t5_1 / trim_unit_ff - 2) > 0.5
  let count_errors = count_errors + 1
  echo t5_1 drawn 2 trim units
end
if abs(c_t5_0 / trim_unit_ff - 1) > 0.5
  let count_errors = count_errors + 1
  echo t5_0 drawn 1 trim units
end

print unit_ff trim_unit_ff trim_unit_lsb trim_step_lsb half_step_ratio top_pf count_errors
print weight_c0 weight_c1 weight_c2 weight_c3 weight_c4 weight_c5 weight_c6 weight_c7 weight_c8 weight_c9 weight_cd
.endc
.end
