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

Figures from the last whole sign-off run, `make signoff` (signoff 1.6c, `signoff run` of
signoff/pomflashdriver.toml and of signoff/pfd_core.toml). Every bench simulates the extracted core
(pfd_core, drawn) with the three schematic leaves around it (pfd_couple, pfd_cmsense, pfd_bias,
which have no layout), so signoff labels these figures "on the schematic". model_hd3 compares the
Verilog-A model with that same netlist, and core_bandwidth is the analog configuration's row on
the extracted core. The models configuration ends SIGNOFF OPEN, so the driver is not signed off,
and the core's configuration ends SIGNOFF PASS. `.ci/run` on a fresh clone took 6 min 25 s on 8
cores, 361 s of it in the two sign-off runs. doc/results.rst has every row at every corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt (gain at 245 MHz, 500 mVppd) | ≥ 6 dB | 6.98 dB | tt | met |
| function | ≥ 6 dB | 6.25 dB | ff_hot | met |
| hd3 | ≤ −40 dBc | −53.4 dBc | ff_cold | met (also the −46 dBc stretch) |
| bandwidth (code 31) | ≥ 1.5 GHz | 1.68 GHz | ff_cold, −20 C | met |
| core_bandwidth (analog configuration) | ≥ 1.5 GHz | 1.68 GHz | ff_cold, −20 C | met |
| gain_code0 | ≤ 0 dB | +1.04 dB | ss_cold, −20 C | missed, out of reach (signoff/pending) |
| gain_code31 | ≥ 6 dB | 6.38 dB | ff_hot, 105 C | met |
| gain_step_min | ≥ 0.01 dB | 0.095 dB | ff_hot, 105 C | met |
| gain_step_max | ≤ 0.5 dB | 0.453 dB | ff_hot, 105 C | met |
| noise (1 MHz to 2 GHz) | ≤ 0.6 mV | 0.286 mV | ss_cold | met |
| cm_error | ≤ 20 mV | 11.9 mV | ss_hot | met |
| cm_phase_margin | ≥ 55 deg | 62.2 deg | ff_cold | met |
| startup | ≤ 20 mV | 4.24 mV | ss_cold | met |
| power | ≤ 13 mW | 7.35 mW | tt | met |
| cm_error_mismatch (20 samples) | ≤ 20 mV | 6.67 mV | tt | met |
| gain_step_min_mismatch (20 samples) | ≥ 0.01 dB | 0.098 dB | tt | met |
| gain_step_max_mismatch (20 samples) | ≤ 0.5 dB | 0.444 dB | tt | met |
| offset_stretch (sigma, 30 samples) | ≤ 4 mV | 4.70 mV | tt | missed (stretch) |
| model_hd3 | ≤ 3 dB | 1.12 dB | ss_cold | met |

The core passes DRC with zero errors and matches its schematic in LVS. The three planted faults are
caught: the layout fault by LVS, the bias-diode fault by the hd3 row and the sense-resistor fault by
the function row.

gain_code0 is out of reach with this architecture. The gain moves about 0.9 dB over temperature at
every code, because the pair's gm falls and its gds rises when hot, and a linear conductance law
with steps under 0.5 dB spans only about 6.5 dB. The levels were set so that code 31 and the
function row hold at every corner. doc/failures.rst records the three attempts, a fourth with a
switched output conductance trim that reached +0.56 dB on the schematic, and the analysis.

Outside CI, `make crossed` runs the hd3, ac, cm, cm_op, cmloop, noise and startup benches once at 13
crossings of supply, temperature and the kit's MOS, resistor and capacitor corners that the locked
corners leave out (benches/crossed_corners.toml), on the extracted core and without mismatch. Its
table is doc/crossed_corners.rst. Every block works at every crossing and every row holds except
gain_code0, which misses at -20 C at all 13, worst +1.28 dB at ss with 1.26 V and wcs passives
(listed in signoff/pending). The thinnest margins there are the function row, 6.07 dB at ff with
1.14 V and 105 C, and hd3, -48.2 dBc at the same crossing with wcs passives.

## Use

The tools are ngspice 45 with the kit's OSDI models, OpenVAF, KLayout 0.30, Magic and netgen, the
IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 with numpy and pytest, and `signoff`.
matplotlib is needed only by `make plots` and `make model-sweep`. The project needs
`signoff`: it runs every bench at every corner on the extracted core, checks the layout's DRC and
LVS, and judges each figure against the locked limits. Only a last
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
| `make model` | compiles the Verilog-A model (build/model/pomflashdriver.osdi) |
| `make model-sweep` | HD3 against output swing at codes 0, 16 and 31 and the gain of every code on the model fitted at tt (doc/model_sweep.rst) |
| `make plots` | the datasheet curves in doc/plots/ |
| `make results` | doc/results.rst, every row at every corner from the last whole sign-off run |
| `make crossed` | the short benches at the crossed corners, outside CI (doc/crossed_corners.rst) |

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

## Model

model/pomflashdriver.va is the Verilog-A view for the flash channel, with the driver's ports in the
driver's order. It holds the gain of each code, a cubic y = A(k)·(x − c3·x³) ahead of two real
poles, and outputs at vcmref. The model bench (benches/model.py, run by signoff at every corner)
fits it to the transistors of that corner: the gains from an ac run of every code, the poles from
the code-31 response, and c3 from a slow transfer sweep at code 31 over the input of 500 mVppd out.
It then runs the 245 MHz hd3 stimulus on both and prints hd3_err_db. The cubic is never fitted to
the 245 MHz record, so the agreement is a test. pfdmeas/model.py holds the fits, with their tests.

doc/datasheet.rst is the datasheet.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | pfd_core, pfd_couple, pfd_cmsense, pfd_bias and the top level, hand-written SPICE |
| layout/ | the layout script of pfd_core, its picture and the fold of the extracted netlist |
| model/ | the Verilog-A model and its make rule |
| benches/ | ngspice testbenches (hd3, ac, cmt, cm, cm_op, cmloop, noise, offset, startup), their harness, the model bench and the crossed corners |
| pfdmeas/ | coherent-FFT harmonic extractor, Tian-probe loop-gain reduction and the model's fits |
| scripts/ | generators of the headroom, gain budget, results and crossed-corner tables, the datasheet curves and the model sweep |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures, the generated tables, the curves and the layout picture |
| tests/ | tests of pfdmeas and the netlist fold; inputs written here are in tests/cases, the planted faults in tests/faults |
