# Design notes

Each failure met while designing, with its cause and fix. Figures are from the
schematic, in scratch decks or in `signoff sim` runs at the corner named.

## Front end

- A PMOS at L = 0.5 um needed about 1 V of gate-source voltage at 15 uA, which
  starved the head sources (12 uA a stage at tt). The amplifying PMOS went to
  L = 0.18 um.
- A 120 kohm feedback resistor gave the second stage an input resistance of about
  11 kohm, which loaded the first stage and left 31 to 33 dB in all. The feedback
  resistors went up to 0.5 and 1 Mohm.
- Coupling capacitors of 10.8 and 5.4 pF left the first stage's loop with 36 degrees
  of margin, because the interstage capacitor put a second low pole on its output.
  The interstage capacitor went down to 450 fF and the input one to 5.4 pF.
- Both amplifying devices at L = 0.15 um gave only 34.8 dB at the ff corners, where
  the PMOS output resistance dominates. PMOS L = 0.2 um gained 7 dB at ff_hot but
  starved the heads at ss_cold to 7.5 uA. The cut uses PMOS 40/0.18, NMOS 12/0.2 and
  60/1 heads.
- A 1 Mohm second feedback resistor drooped 2.8 dB from 25 to 45 MHz; 0.5 Mohm
  leaves 1.7 dB.
- A subcircuit parameter named `ln` clashed with ngspice's `ln()` function and broke
  the parse. It was renamed.
- The loop bench's measures referred to plot names such as `ac1`, which change from
  run to run. It now uses `$curplot` and keeps results in control variables.
- At ss_cold the head sources sit in triode (0.072 V across them against a 0.091 V
  saturation voltage). Gain holds there (40.9 dB in `fe_ac`), but supply rejection
  is poor. This is left open for the corner work.

## ILRO, VCO and bias

- An injection device of W/L = 1/2 biased from the tail diode peaked at only 4 uA
  against a 6 uA tail, so the ring did not lock. The injection device is now
  16/0.5 with its own low gate bias.
- An injection device that can only pull down cannot slow the ring, so 30 MHz did
  not lock. A weak pull-up on the injected node (W/L = 0.42/1) fixed it, giving
  lock from 27 to 46 MHz in a scratch run with an ideal reference current.
- The level-restoring buffer drew about 3.8 uA of crowbar current, because the
  ring's low level is the tail node at about 0.5 V. Its first NMOS is now weak
  (0.42/1).
- A threshold-referenced tail (a PMOS Vsg across res_high_po) had no headroom at
  1.62 V, because the PMOS Vsg is near 1 V at ss and cold. With an ideal current the
  ring drifts only +2.3 % from 0 to 85 C, so that reference would also have pulled
  the frequency down by about 15 % when hot. The tail reference is a PTAT plus CTAT
  sum instead.
- The Vgs reference's start-up kick (0.42/1) latched a false state at 0 and 27 C.
  The kick went to L = 8, the sense device to W = 20, and the pull-ups to two
  L = 20 devices in series (L = 40 lies outside the model's bins).
- The Vgs reference oscillated at 1.98 V and 0 C, which put the held frequency at
  39.9 MHz. A 450 fF MIM capacitor on its internal node damps it.
- The VCO with an 88 kohm degeneration resistor gave 31 MHz/V and only 38.4 MHz at
  1.1 V. The resistor went down to 52 kohm.
- The ring's frequency falls 8.5 % from 1.62 to 1.98 V with an ideal current, about
  half of it from the weak pull-up on the injected node. This is most of the held
  drift and is not compensated yet.

## Benches and simulator

- `option temp` given before `reset` is lost, because `reset` restores the deck's
  own `.temp`. The trim search sets the temperature after each `reset`.
- Vectors made with `let` do not survive a new transient plot, so the search keeps
  its state in `set` variables.
- The start-up bench first searched from a 0 V operating point, before the bias had
  settled, and picked code 1. The supply now stands at its full level during the
  search.
- ngspice's `source` command loads a file as a new circuit, so control text cannot
  be shared between decks that way. The bench driver splices shared control text
  into each deck instead.
