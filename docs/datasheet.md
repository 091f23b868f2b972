# Anicor datasheet

Chopper-stabilised instrumentation amplifier, gain 100 V/V trimmed, SKY130 (`sky130A`,
1.8 V devices): a hard macro for the strain-gauge and thermocouple front end of an
industrial sensing chip, 1.62 to 1.98 V, -40 to 105 C.

How to read the figures. Each figure names the run that made it and the level it comes
from: **extracted** (every block as transistors, the core `anicor_core` simulated from its
drawn and extracted layout, the other blocks as schematics), **schematic** (all blocks as
schematics) or **model** (the attenuation model of `anicor.attenuation`, parameterised from
the held loop's AC response at the corner). Corners are the specification's: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 105 C, R and C
low). "Min / typ / max" is the least, the tt and the largest figure over those three
corners unless a row says otherwise; samples are ngspice's mismatch draws (`signoff sim
... --samples N`, seed 1 unless named).

## 1. What it is

A fully differential difference amplifier (DDA): two PMOS input pairs share one load, the
signal pair behind a transmission-gate input chopper, the feedback pair on an R2/R1 divider
(495 k over 5 k) of the core output, so both pairs sit inside the chopped loop and both
their offsets and 1/f noise are moved to the chopping frequency by the output chopper. A
two-stage Miller core, a common-mode loop that holds the core output's common mode at the
input's, a divide-by-two non-overlap clock generator (10 kHz chopping from a 20 kHz CLK),
a 6-bit trim of R1 on static pins, and a constant-gm bias with start-up. The macro has no
logic that synthesises: the divide-by-two, the non-overlap generator and the trim switch
drivers are transistor circuits.

The chopped gain is the held gain less the chopping loss e (about 5 % at 10 kHz, set by
the closed-loop bandwidth); the production trim removes it with two DC readings (section 6).

## 2. Pins

| pin | direction | function |
|---|---|---|
| INP, INN | analog in | bridge inputs; common mode anywhere within VDD/2 +- 50 mV (see 4), each leg's source impedance ~1 k (the benches' bridge) |
| OUTP, OUTN | analog out | demodulated differential output, common mode that of INP/INN; load up to 5 pF a side (the next stage's sampling capacitor) |
| VCM | analog in | VDD/2 from the chip's divider (the benches: 20 k / 20 k, 10 k source); biases the first stage's cascode gate only, draws no DC current |
| CLK | digital in | 20 kHz clock, any duty from 30 to 70 % (divided by two inside: each chopper phase lasts one CLK period) |
| TRIM0 .. TRIM5 | digital in, static | gain trim code, TRIM5 the most significant bit; 0 / VDD levels |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 3. Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| junction temperature | -40 C | 27 C | 105 C |
| CLK frequency | | 20 kHz | |
| input common mode | VDD/2 - 50 mV | VDD/2 | VDD/2 + 50 mV |
| load per output | | 5 pF | 5 pF |

## 6. Trimming in production

The gain is trimmed once, at 27 C and the supply of the test (1.8 V), by two DC readings
at each of two codes; `anicor.trim` computes the code (`python3 -m anicor.trim --readings
FILE`, FILE a text or JSON list of `code v1 y1 v2 y2`).

1. Set TRIM to code 0. Apply a differential DC input v1 = +1 mV (bridge or test source of
   ~1 k a leg), let the output settle for 0.2 ms (two chopper periods plus the start of the
   reading), and read y1 = OUTP - OUTN as its mean over a whole number of chopper periods
   (four, 0.4 ms). Apply v2 = -1 mV and read y2 the same way.
2. Repeat at code 63.
3. The chopped gain at each code is (y1 - y2) / (v1 - v2); the input offset cancels. The
   trim's law is G_ch(c) = a G_dc(c) (1 - e32 G_dc(c) / G_dc(32)), where G_dc(c) is the
   divider's held gain at code c (1 + R2 / R1_eff(c), R1_eff(c) = (1 - K) R1 + (K R1 ||
   RLSB / c)) and a, e32 are the die's gain scale and chopping loss; the two readings give
   a and e32, and the code is the one whose G_ch is nearest 100 V/V.
4. Write the code to the chip's trim register (TRIM0 .. TRIM5, static).

The readings must be means over whole chopper periods: the core's offset times the gain
sits at the output as a 10 kHz square wave (section 5), and a part period would leave up
to its amplitude in the mean. `anicor.trim` refuses a missing or garbled reading, equal
inputs, two readings at one code, a solution with e32 outside 0 to 0.5 or a <= 0, and a
target outside the trim's range.
