# birail drive readout

The drive-axis pick-off of a MEMS gyroscope interface in SKY130 at 1.8 V. A fully
differential charge readout turns the drive resonator's 6 kHz motion into three outputs:
an amplitude tap at 2 V/pC, a sine that leads the charge by 90 degrees (in phase with the
resonator's velocity), and a rail-to-rail clock whose edges sit at the sine's zero crossings.
It draws under 20 uA from 1.62 to 1.98 V over 0 to 70 C, from one 1 uA reference current.

```
 sense       +-----+ -Q/Cf +-----+  x(-2)  tapp/tapn   +-------------------+  sinp/sinn  +------+
 inp/inn --->| csa |------>| hpf |--------------+----->| integ             |------------>| comp |---> clk
 Cs 2 pF     +-----+       +-----+  0.8 V pk    |      | buffer, R, C,     |  +90 deg    +------+
 Cpad 1 pF                                     tap     | dc servo          |
                                                       +-------------------+
 bias: iref 1 uA in; vcm; a 250 nA line and a 2 nA line to each block; power-on boost
```

The charge amplifier's feedback is a bootstrapped pseudo-resistor: a nanoamp source through
a diode-connected replica holds the series devices' gate at a fixed offset from their own end,
and a floating capacitor carries that offset along with the output, so the resistance does
not collapse at full swing and the third harmonic stays far below the limit.

The integrator's dc is held by a servo: each output is sensed through a pseudo-resistor into
a node m, 2 pF sit across the two m nodes, a capacitor passes a share of each output around
its sense (a zero below the crossing), and a small transconductor returns the difference into
the virtual grounds. Its loop crosses at 250 to 550 Hz with 55 degrees or more (pm_servo), fast
enough to settle the start's kick before the measured cycles; its 3 to 4.6 degrees of lead at
6 kHz are booked against the chain's lag with a lag trim at the midpoint of R. Under mismatch
its two-half sense still rectifies part of the swing (doc/failures.md).

## Blocks

| block | file | ports |
|---|---|---|
| bias | circuits/bias.spice | vdd vss iref vcm ib_csa ib_hpf ib_int ib_cmp nb_csa nb_hpf nb_int nb_cmp |
| ota (in csa, hpf, integ) | circuits/ota.spice | vdd vss inp inn outp outn senp senn vcm ib |
| pres (in csa, hpf) | circuits/pres.spice | a b nb vdd vss |
| csa | circuits/csa.spice | vdd vss inp inn oop oon outp outn vcm ib nb |
| hpf | circuits/hpf.spice | vdd vss inp inn outp outn vcm ib nb |
| integ | circuits/integ.spice | vdd vss inp inn outp outn vcm ib nb |
| comp | circuits/comp.spice | vdd vss inp inn clk ib nb |
| readout | circuits/readout.sch | vdd vss iref inp inn tapp tapn sinp sinn clk |

The ota brings its common-mode sense inputs (senp, senn) out as ports, and every stage ties
them to its outputs, so that a stability bench can open the common-mode loop as well as the
differential one. The csa brings its ota's outputs (oop, oon) out apart from outp and outn,
which carry its feedback, common-mode sense and load; the readout ties each pair, and the
stability bench opens the loop between them, on the drawn cell as well as the schematic.

## Results

doc/results.md holds every row of the last sign-off run as the sign-off worded it (figure,
limit, corner and range), with the sign-off's notes on which cells were simulated from their
netlists, made by `make results` from that run's reports and naming its commit. On commit
d14be96 every locked row is met but duty_mm, model_gain and the stretch row noise_stretch:
function 20 of 20 cycles and phase 88.9 to 91.8 degrees at all 9 PVT points, idd 15.0 uA,
start-up 1.41 to 1.58 ms, noise 114.4 nV/rtHz and hd3 -71.0 dBc (ff_hot, the CSA extracted),
every loop 56.4 degrees or more; under mismatch the top measurement refuses 18 of the 20
seeds' windows (the sine's dc still settling). The CSA is drawn and extracted (capacitance
only); the other blocks are simulated from their schematics with estimated wire loads. The
rows not yet met are listed in signoff/pending with their best figures and reasons, and CI
prints that list. Runs outside CI are recorded in doc/: the crossings (doc/crossings.md), the
headroom at ss_cold (doc/headroom.md) and the 80 ms settling run of the seed farthest from
zero (doc/settle.md), whose sine reaches 2.4 to 3.2 mV after 20 ms.

## Use

    make            # netlists the top level into build/readout.spice (xschem)
    make sim        # the top bench at the typical corner alone, its figures and cycle notes
    make test       # the Tcl measurement tests, then signoff run on each configuration
    make seeds      # the top bench on the 20 mismatch seeds at the typical corner
    make settle SEED=N   # the top bench for 80 ms on seed N, tap and sine every 10 ms
    make crossings  # each block's shortest bench at the slow-cold and fast-hot low-supply
                    # crossings, and the top bench's seeds there (signoff/outside/)
    make headroom   # the ss_cold full-scale headroom of every ota device into doc/headroom.md
    make layout     # the CSA's layout (layout/csa.tcl, Magic) into build/layout/csa.gds
    make png        # the layout's picture, doc/csa_layout.png
    make results RUN=DIR   # doc/results.md from the sign-off reports in DIR (build/signoff)

`make test` is the project's test command and the one that CI runs (.ci/run). CI prints its
whole time and the CPU time of all its runs. `make signoff` on commit d14be96 (8 cores, an 80 ms
settling run sharing the machine for its first 20 minutes) took 2744 s and 284.5 minutes of CPU,
against an aim of 150 minutes so that a 2-core machine ends inside 120: the top bench's 30
runs (9 PVT points, the typical corner and 20 mismatch seeds, about 4.8 minutes each) are
about half of it, the start-up bench's 3 runs about a fifth. That aim is not met; it is listed
in signoff/pending with the ways tried (doc/failures.md).

The project needs these tools on the PATH: ngspice, xschem, Magic, KLayout, tclsh with tcllib
and tcltest, make, and `signoff`, the sign-off command, which judges the benches against the
locked rows of signoff/readout.limits.toml (the whole readout) and signoff/csa.limits.toml (the
drawn CSA alone: DRC, LVS, extraction and its noise) at every corner and under mismatch. Its last line is the verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in
signoff/pending, which CI prints; nothing listed there is signed off. The SKY130 kit is found
through PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, the top-level schematic, the symbol generator |
| benches/ | ngspice testbenches; lib/ holds the resonator, the sense electrodes and the loads |
| meas/ | Tcl measurements that the benches run after simulation |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files; cases/ holds the inputs made here |
| doc/ | design notes, the design review, the review table, the failures met |
