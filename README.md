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

## Blocks

| block | file | ports |
|---|---|---|
| bias | circuits/bias.spice | vdd vss iref vcm ib_csa ib_hpf ib_int ib_cmp nb_csa nb_hpf nb_int nb_cmp |
| ota (in csa, hpf, integ) | circuits/ota.spice | vdd vss inp inn outp outn senp senn vcm ib |
| pres (in csa, hpf) | circuits/pres.spice | a b nb vdd vss |
| csa | circuits/csa.spice | vdd vss inp inn outp outn vcm ib nb |
| hpf | circuits/hpf.spice | vdd vss inp inn outp outn vcm ib nb |
| integ | circuits/integ.spice | vdd vss inp inn outp outn vcm ib nb |
| comp | circuits/comp.spice | vdd vss inp inn clk ib nb |
| readout | circuits/readout.sch | vdd vss iref inp inn tapp tapn sinp sinn clk |

The ota brings its common-mode sense inputs (senp, senn) out as ports, and every stage ties
them to its outputs, so that a stability bench can open the common-mode loop as well as the
differential one.

## Results

RESULTS

## Use

    make          # netlists the top level into build/readout.spice (xschem)
    make sim      # the top bench at the typical corner, with its figures
    make test     # the Tcl measurement tests, then signoff run on each configuration

`make test` is the project's test command and the one that CI runs (.ci/run).

The project needs these tools on the PATH: ngspice, xschem, tclsh with tcllib and tcltest,
make, and `signoff`, the sign-off command, which judges the benches against the locked rows of
signoff/readout.limits.toml at every corner and under mismatch. Its last line is the verdict:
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
| docs/ | design notes, the review table, the failures met |
| doc/ | the design review of the plan |
