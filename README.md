# BIRTA

BIRTA is a Tcl sizing and calibration tool for a digitally stepped 2.4 GHz transmit driver on IHP SG13G2,
delivered with one laid-out driver, `birta_tx`, for an IEEE 802.15.4 transmitter tile. The driver follows the
sub-PA of "A digitally controlled power amplifier with neutralization capacitors for Zigbee applications"
(sections 2 to 4): a pseudo-differential push-pull stage of eight units with common-source enable switches and
cross-coupled neutralization capacitors, stepped by a 3-bit amplitude control word.

## 1. State

The cells are built in the order below. Each is drawn from the sizes in `design/sizes.tcl`, which `birta size`
will write. Until the sizer exists, that file holds the first values of the plan.

| cell | schematic | layout | sign-off |
|---|---|---|---|
| birta_unit | `xschem/birta_unit.sch` | `layout/birta_unit.tcl` | drc, lvs, pex, lef |
| birta_array | not yet | not yet | listed, not laid out |
| birta_drv | not yet | not yet | not listed |
| birta_dec | not yet | not yet | not listed |
| birta_tx | not yet | not yet | listed, not laid out |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.
The faults found in the plan and the tests that cover them are in `doc/design_review.rst`, and the
unit's datasheet is `doc/birta_unit.rst`.

## 2. Tools

The project needs the tools below on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, specification rows and faults |
| xschem | schematic netlists |
| Magic | layout from the Tcl scripts under `layout/`, GDS and LEF |
| KLayout | the kit's DRC deck, run by `signoff` |
| ngspice | simulation, run by `signoff` |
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

    make test

which builds the design, makes the Python venv `.venv` when it is missing, runs the unit tests under `tests/`
with pytest from that venv, runs `signoff run signoff/birta_tx.toml` and prints `signoff/pending`. The venv holds
the packages pinned in `requirements.txt` and is remade only when that file changes. Nothing else needs to be set
up by hand, and an empty HOME is enough. `.ci/run` installs the Debian packages that the build needs, checks that
the tools are on the PATH, and calls `make test`.

The LEF under `lef/` is committed and must equal the one just built. After a change to a layout, copy
`build/lef/*.lef` to `lef/` and commit it.
