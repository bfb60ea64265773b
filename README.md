# Aalvane

Aalvane sizes femtoampere current front ends on IHP SG13G2 with the 3.3 V devices only. A
front end is a charge-balancing integrator: a PMOS-input folded-cascode OTA, a MIM feedback
capacitor, a reset T-switch and a switched-Cref charge injector, with a low-leakage input pad
and a T-switch mux beside it. From a YAML range request the tool sizes the block, writes the
ngspice netlist, builds the GDS with klayout.db and puts a prediction sheet beside the sheet
measured by the sign-off run. It is proved on two variants, an area monitor and a beam-loss
channel.

The block (`integrator`) is sized by the tool from each committed request in requests/. It
holds the OTA (`ota`), the feedback capacitor, the reset T-switch (`tswitch`) and the
switched-Cref injector. The sizing reads the equation engine (aalvane/laws.py), the T-switch
leakage-versus-Ron fit and the gm/ID device tables, and doc/laws.rst lists the laws with their
worked cases. doc/integrator.rst describes the block. What is not built or not met yet stands
in signoff/pending, which CI prints.

The input pad protection (`pad_protection`) is sized in aalvane/protection.py from two tables
of our own ngspice sweeps (aalvane/junction.py): the clamps' levels at 1 mA and the leakage of
an HV NMOS diffusion at VCM. doc/pad_protection.rst describes it with its clamp bench. The
pad_mux cell around it, with the follower and the T-switch mux, is not drawn yet.

## Commands

    make          # device tables, then the sizing, netlists, benches and GDS of both variants, under build/
    make check    # unit tests, `signoff run` of both variants and the centroid and ring checks side by side on what make built, then the agreement checks

Both set up what they need on a fresh machine: make creates a Python environment in .venv and
installs the package into it. `.ci/run` installs the system packages that it uses, checks that
the tools below are present, runs `make check` and prints signoff/pending.

Three more targets serve the documents. `make update-tables` copies the tables that make has
just rebuilt over the committed ones in tables/, after a change of a sweep. `make rate-figures`,
after `make check`, collects the count-rate figures of both sign-off runs into
doc/rate_figures.csv and writes the datasheet tables doc/rate_figures.rst from it. `make plot`
draws doc/tswitch_trade.png from the committed fit and doc/rate_error.png from the committed
CSV. `make picture` draws doc/integrator_VARIANT.png, a picture of each variant's block, from
the GDS that make built.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with numpy, scipy, sympy, PyYAML and pytest (from PyPI, into .venv) | the tool and its tests |
| matplotlib (from PyPI, into .venv) | the plots in doc/, and the test of the rate plot |
| KLayout 0.30 (`klayout -zz -r`) with the kit's PCell library | layout generation |
| ngspice 45 with the kit's PSP models | benches |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| `signoff` | the project's sign-off, installed on the machine |
| the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk) | models, PCells and rule decks |

Every make target sets PDK=ihp-sg13g2 and KLAYOUT_PATH to the kit's klayout folder, because
the machine's default PDK is sky130A. The tool's own ngspice runs (aalvane/spice.py) also set
PDK themselves, load the kit's OSDI models from the deck with `pre_osdi` and point HOME into
each run's folder, so no .spiceinit of the user's is read. Every package named in the
requirements is served, so no substitute is used.

The device tables are built by our own sweep (aalvane/devicetable.py) and not by pygmid. We
read the technology sweep of pygmid's public source (its `sweep` module, the newest version
in the stored copy we searched): it writes a Spectre netlist, runs `spectre` and reads PSF
files, so it cannot drive ngspice or load the kit's OSDI subcircuit devices, and Spectre is
not on this machine. Its lookup half reads only MATLAB files or its own pickles. pygmid was
therefore not installed.

Sign-off is `signoff run signoff/frontend.toml -D variant=beam_loss`, and the same with
`variant=area_monitor`. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything which failed is on the
pending list, and CI accepts it while the project is being built up. SIGNOFF FAIL and
SIGNOFF ERROR fail CI.

The count-rate bench (benches/rate.py with the template benches/rate.sp) is a command bench.
For each corner it runs ten transients of the extracted block, the five currents of the
linearity row with and without the request's input load, each 1 µA run continued at 2.6 µA.
It counts events between comparator crossings, in windows counted in events and bursts
(aalvane/rate.py), and prints linearity_pct with the other rate figures. It imports the
package, so signoff runs it with .venv/bin/python. Before its runs it merges the extracted
netlist's parallel fingers and capacitor units into one device each with its multiplier
(netlist.merge_parallel), which halves the CPU time of a transient, and leaves out the dummies,
whose terminals all lie on one net. The five points of a sweep run in one ngspice, which reads
the models and cells once.

The clamp bench (benches/clamp.py with the template benches/clamp.sp) is a command bench
too. At each corner it runs one ngspice with three copies of the extracted pad protection,
each with an extracted ota as its follower: two take 1 mA into and out of PAD, with PARK low
and high, and the third holds PAD and PROT at VCM for the leakage. It merges the fingers
first, as the rate bench does.

After each sign-off, `python -m aalvane.checks.agreement VARIANT` reads signoff's
spec/values.csv (and, for a figure that no row holds, the runs' logs), converts each figure
from its name's unit suffix, and sets it beside the prediction in build/VARIANT/measured.md.
A predicted figure with no simulated twin, or one more than 20 % of the measured value away
from it, fails the check unless signoff/pending lists it as
`aalvane:miss:agreement_VARIANT_FIGURE`; a figure in dB is compared as the gain that it stands
for. Its last line is AGREEMENT PASS, OPEN (listed misses only), FAIL or ERROR, and make check
fails on the last two.

## Layout of the repository

| Path | Contents |
|---|---|
| requests/ | the range requests of the two variants |
| aalvane/request.py | reads and checks a range request |
| aalvane/sizing.py | sizes the block and writes build/VARIANT/devices.json, prediction.csv, prediction.md, sizes.md and benches/ |
| aalvane/units.py | SPICE numbers with their suffixes, the unit of each figure from its name, and the prefixed values that sheets and messages print |
| aalvane/sheets.py | the prediction sheet and the measured sheet from signoff's results |
| aalvane/rate_figures.py | collects the count-rate figures of the sign-off runs and writes the datasheet tables |
| aalvane/checks/agreement.py | holds every predicted figure to its simulated twin within 20 %, and writes build/VARIANT/measured.csv and measured.md |
| aalvane/rate.py | the count-rate bench's rate extraction: event starts, comparator crossings, bursts, windows and the linearity figures |
| aalvane/laws.py | the equation engine: the papers' laws and the plan's sizing rules, each solvable for any symbol |
| aalvane/spice.py | runs ngspice for the tool's own sweeps, one folder and one thread per run |
| aalvane/tswitch.py | the T-switch sweep and its leakage-versus-Ron fit |
| aalvane/devicetable.py | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos |
| aalvane/plots.py | plots for the documents |
| tables/ | the generated fit and device tables, committed; make rebuilds them into build/tables/ |
| aalvane/devices.py | reads and checks a device list, and flattens a cell's instances |
| aalvane/netlist.py | writes build/VARIANT/netlist/CELL.spice |
| aalvane/layout/ | the klayout.db generator, writes build/VARIANT/gds/CELL.gds; placement.py holds the placement rule (bands, common-centroid patterns, dummies, the capacitor array), guard.py draws the summing node's guard ring, router.py is the grid router (plain Python) and wires.py lays its grid over a cell and draws its wires, and picture.py draws the layout pictures |
| aalvane/checks/centroid.py | holds the members of every matched group in the GDS to one centroid (run by klayout) |
| aalvane/checks/ring.py | holds the summing node's devices and its wiring on Metal1 to Metal3 inside one closed ptap ring on VSS (run by klayout) |
| benches/ | bench templates, filled per variant into build/VARIANT/benches/ and run by `signoff`; loop.py and rate.py are command benches |
| study/ | short simulations behind figures in the documents (fixed_rate.py, rate_tstep.py, recharge_switch.py and the junction studies) |
| signoff/ | frontend.toml, the locked frontend.limits.toml, pending |
| tests/ | unit tests, tests/cases/ (own inputs), tests/faults/ (deliberate test bugs) |
| doc/ | design_review.rst, laws.rst, layout.rst, and the datasheets integrator.rst, ota.rst and tswitch.rst |

## Device list

The netlist writer and the layout generator read the same device list, so a change of a
device reaches both views, and a fault planted in the list reaches the extracted netlist that
sign-off simulates. Each device has these fields:

| Field | Meaning |
|---|---|
| name | instance name, also stored on the layout instance |
| kind | sg13_hv_nmos, sg13_hv_pmos, cap_cmim or rppd |
| terminals | net of each terminal (d g s b for a MOS, plus minus for a cap, plus minus bulk for rppd) |
| w, l | total width over all fingers, and length, in metres (SPICE suffixes allowed) |
| fingers, multiplier | ng and m of the kit's device |
| group | the device's group; the dummies of group G are in group G_dummy |

A cell may also list in `matched` the groups that must share a centroid. The placer draws each
such group in common centroid with the dummies that the sizing wrote for it, and refuses a group
whose members can't share one (doc/layout.rst). It may list in `quiet` the nets whose charge reaches
the summing node, such as a T-switch's middle node; the router takes them right after IN and keeps
the other nets a track away from them where it can. A cell may also hold instances of cells listed above it, each with its name, its cell and the
net of every port. The netlist writer keeps the hierarchy, and the layout generator draws the
cell flat with the nested names that extraction gives them (Xreset_MID is the net MID of the
instance reset). A missing or garbled entry is refused with a message that names the device
and the field, and nothing is written.

## Range request and sizing

A request gives the range in SI units, with SPICE suffixes allowed:

    name: beam_loss
    least_current: 1p
    greatest_current: 1u
    count_window: 1
    supply: 3.3
    count_rate_ceiling: 2e6
    input_load: 1n

`python -m aalvane.sizing requests/beam_loss.yaml build/beam_loss` sizes the block, and make
runs it for both requests. A missing, unknown, garbled or out-of-range field, a supply other
than 3.3 V, a range that no Qref can serve, and a block that can't meet its own rows are
each refused with one line that names the field or figure, exit status 2, and nothing
written. The outputs are staged in a temporary folder beside build/VARIANT and moved into
place when complete.
