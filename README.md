# BIRTA

BIRTA is a Tcl sizing and calibration tool for a digitally stepped 2.4 GHz transmit driver on IHP SG13G2,
delivered with one laid-out driver, `birta_tx`, for an IEEE 802.15.4 transmitter tile. The driver follows the
sub-PA of "A digitally controlled power amplifier with neutralization capacitors for Zigbee applications"
(sections 2 to 4): a pseudo-differential push-pull stage of eight units with common-source enable switches and
cross-coupled neutralization capacitors, stepped by a 3-bit amplitude control word.

## 1. State

The cells are built in the order below. Each is drawn from the sizes in `design/sizes.tcl`, which `birta size`
writes from the extracted cells. The driver's widths are chosen in `design/targets.tcl` from runs of the bench `drv`.

| cell | schematic | layout | sign-off |
|---|---|---|---|
| birta_unit | `xschem/birta_unit.sch` | `layout/birta_unit.tcl` | drc, lvs, pex, lef, bench `unitcap` |
| birta_array | `xschem/birta_array.sch` | `layout/birta_array.tcl` | drc, lvs, pex, lef, benches `spstage`, `arraycap`, `outadm`, `gatecap`, `leadloss`, `arrival` |
| birta_drv | `xschem/birta_drv.sch` | `layout/birta_drv.tcl` | drc, lvs, pex, lef, bench `drv` with the extracted `birta_array` |
| birta_dec | `xschem/birta_dec.sch` | `layout/birta_dec.tcl` | drc, lvs, pex, lef, bench `dec` |
| birta_tx | `xschem/birta_tx.sch` | `layout/birta_tx.tcl` | drc, lvs, pex, lef, benches `tran`, `tranlo`, `tran111`, `sp`, `op` on the extracted top; `make check-guard` and `make lvs-klayout` |
| birta_tx_rc | `birta_tx`'s netlist, top renamed | `birta_tx`'s GDS, top renamed by `layout/rename_top.py` | drc, lvs, pex with wire resistance, bench `tran111rc` |

The benches are listed below. The tank inductor is a lumped model, `models/tank.spice`, which every bench that
needs it includes, because the kit has no inductor model and the inductor is not part of any layout.

| bench | deck | cell | figures |
|---|---|---|---|
| unitcap | `benches/unitcap.sp` | birta_unit | same-side and cross coupling and the drain load of one unit |
| spstage | `xschem/tb_spstage.sch`, post script `benches/spstage.py` | birta_array | mixed-mode S12 at every code and trim, row s12_stage |
| arraycap | `benches/arraycap.sp` | birta_array | cross over same-side coupling of the array at every trim |
| outadm | `benches/outadm.sp` | birta_array | admittance that the tank sees at the drains |
| gatecap | `benches/gatecap.sp` | birta_array | Cs in series with the gate net, for the size of Cs |
| leadloss | `benches/leadloss.sp` | birta_array | loss from the OUT pins to RFOUT with every unit off, on the array extracted with wire resistance |
| arrival | `benches/arrival.sp`, post script `benches/arrival.py` | birta_array | spread of the RF arrival phase over the eight units at ACW 111 and every trim code, on the array extracted with wire resistance |
| drv | `xschem/tb_drv.sch`, post script `benches/drv.py` | birta_drv with birta_array | driver output at nominal and low drive and in power-down, gate swing, driver current |
| dec | `benches/dec.sp`, post script `benches/dec.py` | birta_dec | outputs away from their rail over all 16 inputs, current in power-down |
| tran | `xschem/tb_tran.sch`, run by `benches/stepped.py` from the driven state in `benches/initial.csv`, post script `benches/tran.py` | birta_tx | the eight codes stepped in one transient from a 0 dBm sine: Pout, efficiency, steps, span, fit, phase, settle, gate DC |
| tranlo | `xschem/tb_tranlo.sch`, run as tran | birta_tx | the same from a rail-to-rail square at RFIN |
| tran111 | `xschem/tb_tran111.sch`, run as tran, post script `benches/tran.py single` | birta_tx | ACW 111 alone, for the mismatch samples of row pout_mc |
| tran111rc | the same, with `--dut birta_tx_rc` | birta_tx_rc | ACW 111 alone on the top extracted with wire resistance, row drain_eff_rc |
| settle | `xschem/tb_settle.sch`, run as tran, post script `benches/settle.py power` | birta_tx | 300 cycles a code: the power step and settle count of each code for tran, and the runs from which `benches/initial.py` writes `benches/initial.csv`; run by hand |
| settlelo | `xschem/tb_settlelo.sch`, run as tran, post script `benches/settle.py power` | birta_tx | the same from tranlo's rail-to-rail square, for tranlo; run by hand |
| wake | `xschem/tb_wake.sch`, post script `benches/wake.py` | birta_tx | time from PD falling to the ACW 111 power within 0.05 dB of its settled value (section 4.2 of `doc/birta_tx.rst`); run by hand |
| sp | `xschem/tb_sp.sch`, post script `benches/spstage.py sp` | birta_tx | mixed-mode S12, S11 and S22 of the whole block at every code and trim |
| op | `xschem/tb_op.sch`, post script `benches/op.py` | birta_tx | supply current with PD high at every code, started from every net at VSS and at VDD, the spread of the two starts, the largest distance from VSS of the nets clamped in power-down, and the supply current at ACW 111 with PD low |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.
The study configuration `signoff/crossings.toml` adds the four crossing corners of the plan (ss_cold, ff_hot_low,
ss_bcs and ff_wcs) to `signoff/birta_tx.toml`, for runs by hand such as
`signoff sim signoff/crossings.toml op --corner ss_cold`. CI never runs it. `cal/trim.csv` holds no trim code for
those corners yet, so `spstage` and `sp` stop there.
The faults found in the plan and the tests that cover them are in `doc/design_review.rst`. The datasheets
are `doc/birta_tx.rst`, `doc/birta_unit.rst`, `doc/birta_array.rst`, `doc/birta_drv.rst` and `doc/birta_dec.rst`.

## 2. Tools

The project needs the tools below on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, specification rows and faults |
| xschem | schematic netlists |
| Magic | layout from the Tcl scripts under `layout/`, GDS and LEF |
| KLayout | the kit's DRC deck, run by `signoff`, the kit's LVS deck, run by `make lvs-klayout`, and the guard-ring finder `make check-guard` |
| ngspice | simulation, run by `signoff` |
| tclsh 8.6 | BIRTA, `bin/birta` |
| GNU make | the build |
| Python 3 with venv | the unit tests and the study scripts under `benches/review/`, from the venv that `make test` makes |

`signoff run signoff/birta_tx.toml` judges what the build has made. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 3. Build and test

The main job, the build of the design, is run with

    make

which writes the netlists to `build/netlist/`, the layouts to `build/mag/` and `build/gds/`, and the LEF
views to `build/lef/`. Make never reruns BIRTA, so every build reads `design/sizes.tcl` as it stands.

The tests are run with

    make -j"$(nproc)" test

which builds the design and makes the Python venv `.venv` when it is missing, side by side, runs the unit tests under
`tests/` with pytest from that venv in two halves side by side (`make unit`: the layout and LVS tests, and the
rest), runs `make check-guard` and `make lvs-klayout`, and, when all of these pass, runs
`signoff run signoff/birta_tx.toml` and prints `signoff/pending`. The venv holds
the packages pinned in `requirements.txt` and is remade only when that file changes. Nothing else needs to be set
up by hand, and an empty HOME is enough. `.ci/run` installs the Debian packages that the build needs, checks that
the tools are on the PATH, and calls that command. Plain `make test` runs the same steps one at a time.

Two layout checks of the top run beside sign-off's DRC and LVS, each in a few seconds.

| command | check |
|---|---|
| `make check-guard` | `layout/check_guard.py` on the flattened top GDS: every MOS device has an innermost closed ring of its own type (p+ taps wired to VSS round an NMOS, n+ taps on the device's n-well wired to VDD round a PMOS) that encloses no device of the other type, and one p+ ring wired to VSS encloses the block. Each failing device is named by its instance path, with its place. |
| `make lvs-klayout` | the kit's KLayout LVS deck in flat mode, with its strict port check, on a copy of the top GDS that keeps the top cell's labels alone (`layout/top_labels.py`), against the schematic netlist with xschem's calls of the kit devices written as the deck's elements (`layout/lvs_klayout.py`). The report and the copies are written to `build/lvs/birta_tx/`. |

The copy for the kit's deck is needed because the deck joins every label on a net into the net's name in flat
mode, so the unit's D_P label on the top's OUT_P net gave a port named 'D_P,OUT_P' that the port check refused.
`layout/top_labels.py` reads the copy back and compares it with the top GDS cell by cell. The copy is removed
and the check fails unless every cell keeps its instances and the shapes of every layer, the top cell keeps its
labels and no other cell holds one. `make test` stops at a failed `make check-guard` or `make lvs-klayout`, as at
a failed unit test, and sign-off then does not run. The top's LVS by the kit's deck also runs among the unit
tests (`tests/test_lvs_klayout.py`), so a mismatch on the top already fails there.

Every row of the top runs on its extracted netlist. The top is extracted with capacitance alone and
`birta_array` with wire resistance, where rows lead_loss and arrival run. `make` also writes the top's GDS and
netlist under the name `birta_tx_rc`, which sign-off extracts with wire resistance, and row drain_eff_rc runs
bench `tran111rc` on it at ss_hot, 2.485 GHz. On that extraction one stepped `tran` at tt took 298 s against
127 s on the "c" extraction, and one run of `sp` 416 s against 28 s (one core each, four runs side by side,
2026-12-24), so "rc" on every row of the top would put the whole run over the hour (section 7 of
`doc/birta_tx.rst`).

The project's hour holds on a machine of two cores, so CI is timed under `taskset -c 0-1` on a clean clone with
an empty HOME. The runs below name their commit. Core-minutes are the user and system time of the whole run.

| commit | cores | whole run | unit tests | spec rows | faults | core-minutes |
|---|---|---|---|---|---|---|
| 35fc64d | `taskset -c 0-3` | 41 min 53 s | 272 s | 1935 s | 262 s | not recorded |
| ef3cc8f | `taskset -c 0-3` | 44 min 28 s | 347 s | 2046 s | 239 s | not recorded |
| 57418c8 | `taskset -c 0-1` | 90 min 13 s | 417 s | 4549 s | 406 s | 171.6 |
| 2f693eb | `taskset -c 0-1` | 38 min 18 s | 145 and 152 s, side by side | 1826 s | 296 s | 75.5 |
| 2f693eb | `taskset -c 2-5`, four cores | 20 min 51 s | 142 and 153 s, side by side | 909 s | 170 s | 74.3 |

The runs of 35fc64d and ef3cc8f had the machine to themselves. During the run of 57418c8 other simulations ran on
the machine's other cores, and the two runs of 2f693eb (2026-12-24) ran side by side on cores 0-1 and 2-5 with
nothing else, so their times may read a little long. The four-core run was not made under `taskset -c 0-3`,
which would have shared two cores with the two-core run. The levers that brought the two-core run under 50 minutes are
finding 26 of `doc/design_review.rst`. One stepped `tran` at tt, 2.4425 GHz on the extracted top took the times
below on one core, five runs side by side with nothing else running (2026-12-24).

| form of the run | cycles | one run |
|---|---|---|
| from the `.op` point, 120 cycles for code 000, `interp` at 32 points a cycle (57418c8) | 382 | 123 s |
| from the driven state, 10 cycles for code 000, `interp` | 272 | 89 s |
| the same, the solver's own points read by cubic interpolation, a thirty-second of a cycle (now) | 272 | 90 s |
| the same with `.save` of the read vectors alone (not used) | 272 | 89 s |
| the same at a sixteenth of a cycle (not used, see below) | 272 | 51 s |

`make all` took 17.8 s and `make -j2 all` 10.5 s under `taskset -c 0-1`, and the unit tests took 145 and 152 s
in two halves side by side against 417 s in one run. The benches `sp` and `spstage` set their sources with
`alter` in place of `alterparam` and `reset` since commit fe1e362, which cut one run by 2 to 3.6 times with the
same S-parameter files.

The fewest points a cycle were sought by comparison runs at every sign-off corner and band point of each bench's
rows (`signoff sim signoff/birta_tx.toml tran --at freq=2.4e9,2.4425e9,2.485e9 --at solver=N`, where solver is
the deck's number of solver points a cycle, 2026-12-24). Each run's figures were read again with
`benches/tran.py` of commit 4506abc and the two sets compared by `benches/review/compare_points.py`. The tables
give, for each figure of a row on the bench, its worst value in each set (the least where the row has both
limits), the largest difference at any corner, band point and code (step_db is every step between adjacent
codes), and a tenth of the row's margin in the set at the finer step. For tran, 32 points a cycle against 16:

| figure | 32 points, worst | 16 points, worst | largest difference | a tenth of the margin |
|---|---|---|---|---|
| drain_eff_pct | 20.9839 | 20.8127 | 0.2092 | 0.5984 |
| fit_err_db | 0.2137 | 0.2162 | 0.0026 | 0.0786 |
| gate_dc_v | 0.5838 | 0.5839 | 0.0001 | 0.0196 |
| pae_pct | 20.0020 | 19.8263 | 0.2146 | none, the row is missed |
| phase_step_deg | 1.9474 | 1.9775 | 0.1079 | 0.3053 |
| pout_dbm | 2.6769 | 2.6369 | 0.0425 | 0.4414 |
| settle_db | 0.0279 | 0.0463 | 0.0446 | 0.0022 |
| span_db | 14.9382 | 14.9256 | 0.0129 | 0.2938 |
| step_db | 0.6269 | 0.6260 | 0.0054 | 0.0127 |
| step_min_db | 0.6269 | 0.6260 | 0.0025 | 0.0127 |

At 16 points tran's settle figure moved by 0.045 dB (ff_cold, 2.4 GHz), 20 times a tenth of its margin, so tran
keeps 32 points. Row pae is missed in both sets and has no margin. For tranlo, 64 points against 32:

| figure | 64 points, worst | 32 points, worst | largest difference | a tenth of the margin |
|---|---|---|---|---|
| pout_dbm | 2.7763 | 2.7690 | 0.0073 | 0.4776 |
| settle_db | 0.0137 | 0.0140 | 0.0011 | 0.0036 |
| span_db | 14.9382 | 14.9305 | 0.0084 | 0.2938 |
| step_db | 0.6266 | 0.6254 | 0.0014 | 0.0127 |
| step_min_db | 0.6266 | 0.6254 | 0.0013 | 0.0127 |

tranlo therefore takes 32 points a cycle. Its phase step, which no row of tranlo holds, moved by 0.011 degree at
most. The runs of the `signoff run` of 2f693eb under `taskset -c 0-1`, each on one core, took the times below.

| bench | netlist | corners | one run |
|---|---|---|---|
| tran | extracted top, 272 cycles from the driven state, 0 dBm sine | five, three band points | 85 to 96 s |
| tranlo | extracted top, 272 cycles from the driven state, rail-to-rail square | ss_hot, ff_cold, three band points | 134 to 142 s |
| tran111 | extracted top, 34 cycles from the driven state | tt, 10 samples | 11 to 12 s |
| tran111rc | top extracted with wire resistance, 34 cycles from the driven state | ss_hot, 2.485 GHz | 44 s (the `signoff run` of edabac7 with `-j 4`, four runs side by side) |
| sp | extracted top, 32 sp points | five, three band points | 19 to 22 s |
| op | extracted top, 17 operating points | tt | 26 s |
| spstage | `birta_array` with wire resistance, 32 sp points | five, three band points, and 40 samples at tt | 9 to 15 s |
| leadloss | `birta_array` with wire resistance, one AC point | five, three band points | 1 to 2 s |
| arrival | `birta_array` with wire resistance, four AC points | five, three band points | 3 to 5 s |
| drv | extracted `birta_drv` and `birta_array` with wire resistance, three 89-cycle transients | ss_hot, ff_cold, 2.485 GHz | 100 to 103 s |
| dec | extracted `birta_dec`, 16 operating points | five | 7 to 10 s |
| unitcap | extracted `birta_unit`, one AC point | five | under 1 s |

Each fault that builds the design (a patched copy, `make`, extraction and one run of its row) took
102 to 119 s, no_cc_side 32 s and no_gate_clamp 42 s, the two ring faults 14 and 15 s and each fit fault 1 s.

The LEF under `lef/` is committed and must equal the one just built. After a change to a layout, copy
`build/lef/*.lef` to `lef/` and commit it.

## 4. BIRTA

BIRTA is a Tcl 8.6 package under `birta/`, run as `bin/birta COMMAND`. The commands built so far are listed below.
The driver's sizes and the calibration tables are not built yet and stand in `signoff/pending`.

| command | action |
|---|---|
| `measure` | runs the benches `unitcap` on the extracted `birta_unit` and `arraycap` on the extracted `birta_array` at every corner of the locked limits, and `outadm` and `gatecap` on the extracted `birta_array` at tt, through `signoff sim`, and writes `design/figures.csv`, `design/arraycap.csv`, `design/outadm.csv` and `design/gatecap.csv` |
| `size` | writes `design/sizes.tcl` from `design/targets.tcl` and those four files |
| `trim` | runs the bench `spstage` on the extracted `birta_array` at every corner and band point, and writes `cal/trim.csv` |
| `fit FILE -rl OHM` | fits P0 and R0 of Eq. 11 to the eight code powers in FILE for the load RL, and prints the largest code error |

Sizes are taken from the extracted cells, never from the schematic alone. After a change to `design/targets.tcl`
or to a layout, the sizes are brought up to date with

    make && bin/birta measure && bin/birta size

repeated until `design/sizes.tcl` no longer changes, because the figures depend on the unit's Cc and the match that
they size. The committed figures must hold the cells as sized, and a test regenerates `design/sizes.tcl` from them.
`birta size` computes the items below and fails when the trim cannot reach a corner.

| item | rule |
|---|---|
| trim bits | one and two LSB, the LSB being `target(trim.lsb)` of the side's Cgd at tt |
| unit Cc | the default trim code on the null of the extracted array at tt, with the unit's own wiring and the cross coupling that `arraycap` gives beyond the units and the trim counted |
| trim range | at every corner some code within half an LSB of the null, with the MIM's cap corner applied |
| Rin | Eq. 4 on each side, with half the supply and half of `target(pout_max_dbm)` |
| C1, C2 | the exact Eqs. 6 and 7 for Rin and the tank's susceptance less that of the drains and of the array's own wiring there, which `outadm` gives beyond the units, the trim and the match |
| Cs | the gate swing `target(gate_swing)` from the driver's output `target(drv_out)`, against the gate net that `gatecap` gives |
| trim on the array | the ratios of `arraycap` at codes 000 and 111, moved by the change of the unit Cc since they were measured, within half a measured step of the null at every corner |

The fit reads a CSV whose header is `code,pout_dbm`, with codes 0 to 7 each given once, in any order. Blank lines
and lines that begin with `#` are skipped, and any other fault in the file stops the command with a line on
stderr that begins `birta:` and exit status 1. P0 and R0 are chosen for the least sum of squared code errors in
dB, with R0 between 0 and 10^6 RL. The figures are printed as `name = value`, as signoff reads them.

| figure | unit | meaning |
|---|---|---|
| p0_dbm | dBm | fitted power of code 0 |
| r0_ohm | ohm | fitted R0 of Eq. 11 |
| fit_err_db | dB | largest absolute code error, measured less fitted |
| fit_err_code | | code at which that error lies |

The equations of "A digitally controlled power amplifier with neutralization capacitors for Zigbee
applications" are held in `birta/equations.tcl`, in the namespace `::birta::eq`. Every argument and result is in
SI units, except the powers of Eq. 11, which are in dBm. Each proc refuses a value that is not a finite decimal
number or lies outside its range, with an error that names the argument.

| proc | equation |
|---|---|
| `ropt vdc vknee pout` | Eq. 4, the optimum load |
| `tapped_admittance freq rload c1 c2` | Eqs. 6 and 7, G and B of the tapped-capacitor match, exact |
| `tapped_admittance_approx freq rload c1 c2` | Eqs. 8 and 9, the same for omega^2 Rload^2 (C1 + C2)^2 >> 1 |
| `tapped_caps freq ratio susceptance` | C1 and C2 from Eqs. 8 and 9, for Rin over Rload and the B to be presented |
| `cc_neutral cgd` | section 2, neutralization at Cc = Cgd |
| `reverse_residual_db cc_over_cgd` | Eq. 2, reverse transfer left at a given Cc over Cgd, against none |
| `class_ab_efficiency alpha` | Eq. 5, pi/4 at a conduction angle of pi and 1/2 at 2 pi |
| `pout_dbm acw p0 r0 rl` | Eq. 11, with P0 in W |

Note that the text of section 3 of the paper gives the ends of Eq. 5 the other way round. The formula is kept.
`tests/test_equations.py` recomputes every proc with numpy on a grid of inputs and holds it to 1e-9 relative.
`make check-fit` runs `bin/birta fit` on the cases `tests/cases/fit_ok_*.csv` and compares each result with the
independent numpy refit of `tests/refit.py`. It must fail on the planted faults fit_swapped_codes and
fit_min_for_max, which signoff applies from `tests/faults/`.
