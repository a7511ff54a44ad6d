* trim search in the tester's order at 27 C and 1.8 V, each code read over 15 cycles
* from 0.25 us into a 1 us transient, before the ring settles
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
set trim_rej3 = -1
set trim_rej2 = -1
set trim_rej1 = -1
set trim_rej0 = -1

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
  set trim_rej3 = $trim_f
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
  set trim_rej2 = $trim_f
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
  set trim_rej1 = $trim_f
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
  set trim_rej0 = $trim_f
end

* neighbouring code. Code + 1 has its lowest zero bit where the code has it and zeros
* below, which is the code the search ran and rejected at that bit's step, so its
* frequency is already known. Only when every step rejected is code 0000 left to run.
let trim_code = 8*$trim_c3 + 4*$trim_c2 + 2*$trim_c1 + $trim_c0
set trim_best = "$&trim_code"
set trim_best_f = $trim_lo
if $trim_lo < 0
  set trim_best = 1
  set trim_best_f = $trim_rej0
  set trim_c3 = 0
  set trim_c2 = 0
  set trim_c1 = 0
  set trim_c0 = 0
  alterparam trim3=0
  alterparam trim2=0
  alterparam trim1=0
  alterparam trim0=0
  reset
  option temp=27
  tran 0.2n 1u
  meas tran trim_t1 when v($trim_node)=0.9 td=0.25u rise=1
  meas tran trim_t2 when v($trim_node)=0.9 td=0.25u rise=16
  let trim_f = 15/(trim_t2-trim_t1)/1e6
  set trim_f = "$&trim_f"
  echo "trim_step code 0000 f $trim_f MHz"
  if abs(trim_f - 35) < abs($trim_best_f - 35)
    set trim_best = 0
    set trim_best_f = $trim_f
  end
else
  set trim_next_f = -1
  if $trim_c0 = 0
    set trim_next_f = $trim_rej0
  else
    if $trim_c1 = 0
      set trim_next_f = $trim_rej1
    else
      if $trim_c2 = 0
        set trim_next_f = $trim_rej2
      else
        if $trim_c3 = 0
          set trim_next_f = $trim_rej3
        end
      end
    end
  end
  if $trim_next_f > 0
    let trim_next = trim_code + 1
    set trim_next = "$&trim_next"
    set trim_f = $trim_next_f
    echo "trim_step code +1 ($trim_next) f $trim_f MHz, as the search ran it"
    if abs($trim_f - 35) < abs($trim_best_f - 35)
      set trim_best = $trim_next
      set trim_best_f = $trim_f
    end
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
