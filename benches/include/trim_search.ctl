* trim search, as the tester does at 27 C and 1.8 V
* State is kept in shell variables, because each tran opens a new plot and
* vectors made with let do not carry over. option temp must follow reset,
* because reset restores the deck's own .temp.
alterparam vdd=1.8
set trim_c3 = 0
set trim_c2 = 0
set trim_c1 = 0
set trim_c0 = 0
set trim_lo = -1
set trim_rej = -1

* bit 3
set trim_c3 = 1
alterparam trim3=$trim_c3
alterparam trim2=$trim_c2
alterparam trim1=$trim_c1
alterparam trim0=$trim_c0
reset
option temp=27
tran 0.2n 1u
meas tran trim_t1 when v($trim_node)=0.9 td=0.25u rise=1
meas tran trim_t2 when v($trim_node)=0.9 td=0.25u rise=16
let trim_f = 15/(trim_t2-trim_t1)/1e6
set trim_f = "$&trim_f"
echo "trim_step code $trim_c3$trim_c2$trim_c1$trim_c0 f $trim_f MHz"
if trim_f <= 35
  set trim_lo = $trim_f
else
  set trim_c3 = 0
  set trim_rej = $trim_f
end

* bit 2
set trim_c2 = 1
alterparam trim3=$trim_c3
alterparam trim2=$trim_c2
alterparam trim1=$trim_c1
alterparam trim0=$trim_c0
reset
option temp=27
tran 0.2n 1u
meas tran trim_t1 when v($trim_node)=0.9 td=0.25u rise=1
meas tran trim_t2 when v($trim_node)=0.9 td=0.25u rise=16
let trim_f = 15/(trim_t2-trim_t1)/1e6
set trim_f = "$&trim_f"
echo "trim_step code $trim_c3$trim_c2$trim_c1$trim_c0 f $trim_f MHz"
if trim_f <= 35
  set trim_lo = $trim_f
else
  set trim_c2 = 0
  set trim_rej = $trim_f
end

* bit 1
set trim_c1 = 1
alterparam trim3=$trim_c3
alterparam trim2=$trim_c2
alterparam trim1=$trim_c1
alterparam trim0=$trim_c0
reset
option temp=27
tran 0.2n 1u
meas tran trim_t1 when v($trim_node)=0.9 td=0.25u rise=1
meas tran trim_t2 when v($trim_node)=0.9 td=0.25u rise=16
let trim_f = 15/(trim_t2-trim_t1)/1e6
set trim_f = "$&trim_f"
echo "trim_step code $trim_c3$trim_c2$trim_c1$trim_c0 f $trim_f MHz"
if trim_f <= 35
  set trim_lo = $trim_f
else
  set trim_c1 = 0
  set trim_rej = $trim_f
end

* bit 0
set trim_c0 = 1
alterparam trim3=$trim_c3
alterparam trim2=$trim_c2
alterparam trim1=$trim_c1
alterparam trim0=$trim_c0
reset
option temp=27
tran 0.2n 1u
meas tran trim_t1 when v($trim_node)=0.9 td=0.25u rise=1
meas tran trim_t2 when v($trim_node)=0.9 td=0.25u rise=16
let trim_f = 15/(trim_t2-trim_t1)/1e6
set trim_f = "$&trim_f"
echo "trim_step code $trim_c3$trim_c2$trim_c1$trim_c0 f $trim_f MHz"
if trim_f <= 35
  set trim_lo = $trim_f
else
  set trim_c0 = 0
  set trim_rej = $trim_f
end

* neighbouring code
let trim_code = 8*$trim_c3 + 4*$trim_c2 + 2*$trim_c1 + $trim_c0
let trim_next = trim_code + 1
set trim_best = "$&trim_code"
set trim_best_f = $trim_lo
if $trim_lo < 0
  set trim_best = 1
  set trim_best_f = $trim_rej
  let trim_next = 0
end
set trim_next = "$&trim_next"
if $trim_next < 16
  let trim_code = $trim_next
  let trim_bit = floor(trim_code/8)
  set trim_c3 = "$&trim_bit"
  let trim_bit = floor((trim_code - 8*$trim_c3)/4)
  set trim_c2 = "$&trim_bit"
  let trim_bit = floor((trim_code - 8*$trim_c3 - 4*$trim_c2)/2)
  set trim_c1 = "$&trim_bit"
  let trim_bit = trim_code - 8*$trim_c3 - 4*$trim_c2 - 2*$trim_c1
  set trim_c0 = "$&trim_bit"
  alterparam trim3=$trim_c3
  alterparam trim2=$trim_c2
  alterparam trim1=$trim_c1
  alterparam trim0=$trim_c0
  reset
  option temp=27
  tran 0.2n 1u
  meas tran trim_t1 when v($trim_node)=0.9 td=0.25u rise=1
  meas tran trim_t2 when v($trim_node)=0.9 td=0.25u rise=16
  let trim_f = 15/(trim_t2-trim_t1)/1e6
  set trim_f = "$&trim_f"
  echo "trim_step code $trim_c3$trim_c2$trim_c1$trim_c0 f $trim_f MHz"
  if abs(trim_f - 35) < abs($trim_best_f - 35)
    set trim_best = $trim_next
    set trim_best_f = $trim_f
  end
end

* hold the code at the corner
let trim_code = $trim_best
let trim_bit = floor(trim_code/8)
set trim_c3 = "$&trim_bit"
let trim_bit = floor((trim_code - 8*$trim_c3)/4)
set trim_c2 = "$&trim_bit"
let trim_bit = floor((trim_code - 8*$trim_c3 - 4*$trim_c2)/2)
set trim_c1 = "$&trim_bit"
let trim_bit = trim_code - 8*$trim_c3 - 4*$trim_c2 - 2*$trim_c1
set trim_c0 = "$&trim_bit"
alterparam trim3=$trim_c3
alterparam trim2=$trim_c2
alterparam trim1=$trim_c1
alterparam trim0=$trim_c0
alterparam vdd=@VDD@
reset
option temp=@TEMP@
echo "trim_code = $trim_best"
echo "trim_freq_mhz = $trim_best_f"
