# pomflashdriver

pomflashdriver is a fully differential programmable-gain driver on IHP SG13G2. It sits between the
track-and-hold and the 5-bit flash in one channel of a time-interleaved wireline ADC. It is an
open-loop, source-degenerated sg13_lv NMOS pair with split tails and rppd loads. A 5-bit code
switches an rppd degeneration array between the two sources, so that Gm = gm/(1 + gm·Rs) and the
gain rises with the code. A common-mode loop (rppd sense resistors, a differential-pair error
amplifier and PMOS injection at the outputs) holds the output common mode on the 0.65 V reference.

The inputs are AC-coupled. A DC-coupled gate at the 0.9 V input common mode leaves the pair no drain
headroom at ff_hot (doc/design_review.rst), so the gates are biased from a replica that holds the
pair's sources near 0.25 V at every corner. Each degeneration unit is two rppd halves with its
switch between them, at the differential null, and a MIM across each half, so that every unit has
the same RC and the peaking zero stays put as the code changes.

```
            vdd ──┬────────────┬────────────┬────────────┐
                  RL           RL           Mi1          Mi2      (gates: vcmfb)
        outn ─────┤            ├──── outp   │            │
                  M1 ◄─ gp     M2 ◄─ gn     outn         outp
                  │            │
                  s1 ─[degeneration units g4..g0, MIM across each half]─ s2
                  │            │
                  Mt1          Mt2  ◄── gate line from the iref mirror
                  vss          vss

   inp ─┤├─ gp ─390k─┬─390k─ gn ─┤├─ inn      (vgcm from the replica bias)
                    vgcm
   outp ─Rcm─┬─Rcm─ outn      cms ─► error amplifier ◄─ vcmref ─► vcmfb (Cc to vdd)
             cms
```

## Ports

SPICE order of `pomflashdriver`: `inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd vss`.

| Port | Direction | Level | Meaning |
|---|---|---|---|
| inp, inn | input | 0.9 V common mode | from the track-and-hold, AC-coupled inside |
| outp, outn | output | vcmref common mode | to the flash; v(outp) − v(outn) = +A(code)·(v(inp) − v(inn)) |
| vcmref | input | 0.65 V | common-mode reference |
| iref | input | 100 µA into the pin | reference current, sourced from vdd |
| g4..g0 | input | 0 or vdd, static | gain code, g4 is the MSB |
| vdd, vss | supply | 1.14 to 1.26 V | sg13_lv devices only |

## Results

Figures from the last whole sign-off run, `signoff run signoff/pomflashdriver.toml` (signoff 1.6c),
on the schematic with estimated wire loads. The core is not drawn yet, so no figure is extracted.
The run took 31 s on 8 cores (3 min 41 s of CPU). Its verdict is SIGNOFF OPEN, so the driver is not
signed off. Every miss is listed in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt (gain at 245 MHz, 500 mVppd) | ≥ 6 dB | 6.20 dB | tt | met |
| function | ≥ 6 dB | 5.47 dB | ff_hot | missed |
| hd3 | ≤ −40 dBc | −53.2 dBc | ff_cold | met (also the −46 dBc stretch) |
| bandwidth (code 31) | ≥ 1.5 GHz | 1.60 GHz | ff_cold, −20 C | met |
| gain_code0 | ≤ 0 dB | +0.38 dB | ss_cold, −20 C | missed |
| gain_code31 | ≥ 6 dB | 5.59 dB | ff_hot, 105 C | missed |
| gain_step_min | ≥ 0.01 dB | 0.099 dB | ff_hot, 105 C | met |
| gain_step_max | ≤ 0.5 dB | 0.456 dB | ff_hot, 105 C | met |
| noise (1 MHz to 2 GHz) | ≤ 0.6 mV | 0.286 mV | ss_cold | met |
| cm_error | ≤ 20 mV | 10.6 mV | ss_hot | met |
| cm_phase_margin | ≥ 55 deg | 60.8 deg | ff_cold | met |
| startup | ≤ 20 mV | 3.97 mV | ss_cold | met |
| power | ≤ 13 mW | 7.35 mW | tt | met |
| cm_error_mismatch (20 samples) | ≤ 20 mV | 6.05 mV | tt | met |
| gain_step_min_mismatch (20 samples) | ≥ 0.01 dB | 0.103 dB | tt | met |
| gain_step_max_mismatch (20 samples) | ≤ 0.5 dB | 0.449 dB | tt | met |
| offset_stretch (sigma, 30 samples) | ≤ 4 mV | 4.11 mV | tt | missed (stretch) |
| model_hd3 | ≤ 3 dB | none | | the model is not built |

## Use

The tools are ngspice 45 with the kit's OSDI models, KLayout 0.30, Magic and netgen, the IHP SG13G2
kit under `$PDK_ROOT`, GNU make, Python 3.11 with numpy and pytest, and `signoff`. The project needs
`signoff`: it draws no conclusion of its own, but runs every bench at every corner on the extracted
core, checks the layout's DRC and LVS, and judges each figure against the locked limits. Only a last
line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, and SIGNOFF FAIL means that something failed that is not.

Run the driver's benches at tt, which draws and extracts the core first:

    make tt

Every bench runs and prints its figures, and the benches with a missed row are listed at the end.
Pass the tests of the measurement and netlist code:

    make test

| Target | What it does |
|---|---|
| `make layout` | draws pfd_core (build/layout/pfd_core.gds) and its picture, doc/pfd_core_layout.png |
| `make extract` | extracts the drawn core through signoff and folds its repeated fingers (build/extracted/) |
| `make signoff` | the whole sign-off of both configurations |
| `make headroom` | the headroom tables in doc/ |
| `make budget` | the gain budget table, doc/gain_budget.rst |

`.ci/run` installs what it needs, builds, runs the tests and the whole sign-off, and prints
signoff/pending and the sign-off wall time.

## Layout

pfd_core is drawn by layout/pfd_core.py from the kit's PCells. The degeneration units stand in one
mirrored row with a dummy at each end, the tails in four interdigitated rows with dummies, the pair
as a common-centroid row with dummies, and the loads side by side above it with the injection row
and the error amplifier. The input coupling network (pfd_couple), the sense resistors and the bias
stay schematic leaves. signoff/pfd_core.toml checks DRC and LVS and simulates the core's one row on
the extracted netlist.

Magic extracts every finger and unit as its own instance, about 1,000 of them. layout/merge.py folds
instances with the same nodes and parameters into one with m, which the kit's models multiply, so
the folded netlist is the same circuit and simulates about six times faster. Both configurations
simulate it (the `extracted` key). The kit draws the mismatch of an m group once, as it does for the
schematic's fingered devices.

![pfd_core](doc/pfd_core_layout.png)

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | pfd_core, pfd_couple, pfd_cmsense, pfd_bias and the top level, hand-written SPICE |
| layout/ | the layout script of pfd_core, its picture and the fold of the extracted netlist |
| benches/ | ngspice testbenches (hd3, ac, cmt, cm, cm_op, cmloop, noise, offset, startup) and their harness |
| pfdmeas/ | coherent-FFT harmonic extractor and Tian-probe loop-gain reduction, the post scripts of hd3 and cmloop |
| scripts/ | the headroom and gain budget table generators |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | design review, design failures, the generated tables and the layout picture |
| tests/ | tests of pfdmeas and the netlist fold; inputs written here are in tests/cases, planted faults in tests/faults |
