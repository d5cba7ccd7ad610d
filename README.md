# refcells

```
make          # set-up, every view from source, then one sign-off run
make test     # set-up, every view from source, pytest, then one sign-off run
```

On first use both commands make `.venv` with `python3.11`, called by that name, and install the packages pinned in `pyproject.toml` into it. The venv is made again whenever `pyproject.toml` is newer than it, and every Python step of the build runs from it. The machine's EDA tools and the process kit are not installed by `make` (see Tools).

refcells is a reference-and-bias layout kit for SKY130. The Python package `refcells` writes Magic Tcl, SPICE subcircuits and xschem symbols for a small set of layout primitives, and the kit's block, `brokaw`, is a trimmed 3.3 V Brokaw bandgap reference built only from those primitives. The block is signed off over five process corners and mismatch on the extracted netlist.

## Primitives

| primitive | module | state |
|---|---|---|
| NPN array | `refcells/primitives/npn_array.py` | built; clean in drc, lvs and pex |
| guard ring | `refcells/primitives/guard_ring.py` | built; its default instance wraps the NPN array and is clean in drc, lvs and pex |
| PFET mirror | `refcells/primitives/pfet_mirror.py` | not built |
| resistor string | `refcells/primitives/res_string.py` | not built |
| trim ladder | `refcells/primitives/trim_ladder.py` | not built |

The NPN array places sky130_fd_pr__npn_05v5_W1p00L1p00 units with Magic's device generator. The default pattern is 3 x 3, with Q1 in the centre and the eight units of Q2 around it, inside a ring of 16 dummy units whose emitter, base and collector are tied to the substrate. Each unit of the kit brings its own deep n-well, so the units sit on a 14.2 um pitch to keep the deep n-well spacing (dnwell.3, 6.3 um), with substrate tap lines in the gaps. Each active unit is wired by metal 2 stubs to metal 3 tracks, and the tracks meet metal 2 trunks on the east side, where the ports are.

| port | layer | net |
|---|---|---|
| C1, B1, E1 | metal 2 | collector, base and emitter of Q1 (one unit) |
| C2, B2, E2 | metal 2 | collector, base and emitter of Q2 (eight units) |
| SUB | metal 1 | substrate taps and dummies |

The guard ring draws a closed p+ tap ring (or an n+ tap ring in n-well, `kind="n"`) around any cell, carries the cell's metal 2 and metal 3 ports out over the ring and straps a metal 1 port of the ring's own net to the ring. Both primitives draw their tap lines with `refcells/taps.py`, and no primitive imports another's generator. The ring's default instance, around the array, is chosen in `refcells/build.py`, where the built cells are listed.

## Commands

| command | what it does |
|---|---|
| `make` | `make views`, then `signoff run signoff/brokaw.toml` |
| `make test` | `make views`, pytest, then the same sign-off run; this is what `.ci/run` calls |
| `make views` | makes `.venv` where it is missing or older than `pyproject.toml`, then builds every layout, netlist and symbol from source into `build/` and runs nothing else, so a fault's build line never starts a sign-off inside the sign-off |
| `make venv` | only the venv step |
| `make symbols` | copies the built xschem symbols to `xschem/cells/`, where the sign-off's rebuilt check compares them |

Only a sign-off run whose last line is SIGNOFF PASS is signed off. While rows of `signoff/pending` are open, the run ends with SIGNOFF OPEN, which is not a sign-off.

## Tools

The machine must provide the following, on PATH or under `PDK_ROOT`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the faults |
| Magic 8.3 | draws the layouts from the generated Tcl and writes GDS |
| netgen, KLayout | called by `signoff` for LVS and DRC |
| ngspice 45 | simulation |
| xschem 3.4 | symbols and schematics |
| sky130A under `PDK_ROOT` (default `/opt/pdk`) | the process kit |
| Python 3.11, as `python3.11` | the `refcells` package; numpy, scipy, matplotlib and pytest are pinned in `pyproject.toml`. It is called by name because plain `python3` on a fresh Debian 13 is 3.13, which the package refuses. `make` stops with a clear error when `python3.11` is missing or is another version. |

`.ci/run` installs make where it is missing, and python3.11 from Debian's packages where it is missing. Debian 13's archive has no python3.11, so there it is taken from Debian 12's archive, pinned at a low priority. Debian 12's python3.11-venv cannot be installed on Debian 13, so where ensurepip is missing the Makefile makes the venv without pip and installs pip from Debian's own pip wheel (python3-pip-whl). `.ci/run` then calls `make test` and works with an empty HOME.

## CI time

The times below come from `.ci/run` on a clean clone of commit 6dd5abd with an empty HOME, held to 2 cores by `taskset -c 0,1`, on 2026-12-25, with PATH holding only `/usr/local/bin` (the EDA tools and `signoff`) and the system's own `/bin:/usr/bin`, so that `python3.11` was Debian's 3.11.2. The sign-off times are the ones that `signoff run` printed for each check. The same commit with the usual PATH, where `python3.11` is a 3.11.7 shim, took 33 s in all.

| step | time |
|---|---|
| installs (venv and the pinned packages) | 18 s |
| build (Tcl, netlists and symbols, then Magic to GDS) | 1 s |
| pytest (55 tests, of which the ngspice run of the array takes most) | 4 s |
| sign-off drc, both cells | 6 s |
| sign-off lvs, both cells | 2 s |
| sign-off pex, both cells | 2 s |
| sign-off lock, rebuilt and spec | under 1 s |
| whole `.ci/run` | 29 s |

The specification rows and faults do not run yet, because no bench or fault exists, so the budget of about 200 specification runs and 55 fault runs is still unmeasured.

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | the findings against the design, their fixes and the runs that cover them |
| `signoff/pending` | every row, cell and fault that is not built or not met yet |
