# sudyn

sudyn is a layout generator and a cell library of wide dynamic gates for the IHP SG13G2 process (1.2 V core devices, sg13_lv_nmos and sg13_lv_pmos). A cell is written by hand as a CDL netlist in `cells/`, with a Verilog model that states its port order. The generator places the devices in gate columns shared by the N and P rows on a double-height (7.56 um) or single-height (3.78 um) template, routes the channel between the rows gridless on Metal1 with Metal2 branches, gives every pin a landing on a 0.48 um track, and writes GDS and a LEF abstract.

## Setting up and building

A fresh machine needs the tools of the chip image (KLayout, Magic, Netgen, ngspice, Icarus Verilog, OpenROAD) and the IHP SG13G2 kit under `PDK_ROOT`. Two commands do the rest:

    make library      # installs the Python dependencies and builds every cell into build/
    make check        # unit tests, stage 1 (cells, characterisation, block, signoff of the central cells), stage 2, then the generator's cases
    make stage2       # after stage 1: the other library cells built, extracted and characterised, then signoff of the whole library
    make bench        # build time of every cell and case on one core

The Python dependencies (gdstk, numpy, scipy, networkx, liberty-parser and pytest) are all served by PyPI and are installed by the first `make` target that needs them.

## Sign-off

The project is judged by `signoff`, which the project needs on the path. `signoff run signoff/central.toml` runs the kit's DRC and LVS, extraction, the LEF, abutment, originality and logic checks, the Liberty and its arcs against fresh ngspice runs, the routed block, the benches of `benches/` against the specification's rows (`doc/benches.rst`), and the planted faults of `signoff/central.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` passed every check that is built and lists the rest in `signoff/pending`, one row each with its reason.

    signoff run signoff/sudyn.toml

judges the whole library in the same way: every built cell, both Liberty files of each corner, the faults and the benches, with `benches/hold_library.sp` in place of `hold.sp` because it holds the cells outside the central four as well. Its rows for cells that are not built yet, and the block of every row cell, stand in `signoff/pending`, so the run ends `SIGNOFF OPEN` until they are built. Stage 2 of `make check` runs it on stage 1's builds.

The locked specification is copied into `signoff/` with

    rsync -rl --exclude pending ../shared/lock/ .

and `signoff lock` compares the copies.

## Generator

    python3 -m sudyn.cli build cells/NAME.cdl [--cell NAME] [--height single|double] [--out DIR]

writes `DIR/gds/NAME.gds`, `DIR/lef/NAME.lef`, `DIR/lef/sudyn_dh.lef` and a short report in `DIR/reports/`. The port order comes from the module in `cells/NAME.v` (with `USE_POWER_PINS`). The template, its rules and the channel capacity are fixed in `doc/template.rst`. The design rules come from `sudyn/rules/table.json`, which `python3 -m sudyn.rules.generate` writes from the kit's KLayout deck.

    python3 -m sudyn.template_check GDS[:single|double] ... [--cell NAME]

checks finished layouts against the template's taps, Via1 spacing, marker layers, middle rail and pin landings, and exits with 1 on any failure or on a layout it cannot read (Cell template, section Checking a finished layout).

## Your own cell

From a new CDL to an extracted delay, on the example `own_or8_1` (the footless OR8 re-sized, in `tests/cases/own/`):

    python3 -m sudyn.cli build tests/cases/own/own_or8_1.cdl --out build/own
    signoff run signoff/own_cell.toml --only drc,lvs,pex,lef
    signoff extract signoff/own_cell.toml own_or8_1
    mkdir -p build/own/sim
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/own/delay.sp build/own/sim/
    cd build/own/sim && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b delay.sp

1. Write the cell as a `.SUBCKT` in a CDL file, and beside it a Verilog file with a module of the same name that gives the port order and directions, its power pins inside `` `ifdef USE_POWER_PINS `` as in `cells/*.v`. Only sg13_lv_nmos and sg13_lv_pmos are placed, each nmos with its bulk on VSS and each pmos on VDD. A cell that uses other subcircuits of its file is flattened. Where a file holds more than one cell, name the one to build with `--cell`.
2. `build` writes the GDS, the LEF and `build/own/reports/own_or8_1.json`, and prints the size and every device it drew in more fingers than its `ng`, with the reason.
3. Copy `signoff/own_cell.toml` for your cell: the cell's name, its ports in the model's order, and the paths of its files. `signoff run ... --only drc,lvs,pex,lef` runs the kit's DRC and LVS, the extraction and the LEF checks; a last line of `SIGNOFF PARTIAL` with every check PASS is what this step asks (only `SIGNOFF PASS` of a full run signs a cell off).
4. `signoff extract` writes the extracted netlist `build/extracted/own_or8_1.spice`, with the schematic's ports and net names, which the bench includes.
5. The bench `tests/cases/own/delay.sp` prints the delay from A0 rising to Y rising and from CLK falling to Y falling, at 5 fF and the typical corner.

What the bench needs from the environment: `PDK_ROOT` at the kit's parent folder, and `PDK=ihp-sg13g2` for the ngspice command. The kit's `.spiceinit`, which must sit in the folder ngspice runs in, finds the model files and the OSDI plug-ins under `$PDK_ROOT/$PDK`, so a shell with `PDK` set for another kit stops with `library file cornerMOSlv.lib not found`. `OMP_NUM_THREADS=1` keeps the OSDI models to one core.

Limits a designer must know (Cell template, sections Taps and Device rows):

- A finger is at least 0.30 um wide, a contact and its enclosure (w/ng of 0.295 um is refused with its file and line). Make a device weaker with a longer L.
- A finger is at most 0.96 um wide in the N row and 1.24 um in the P row, at both heights. A wider device is folded into equal fingers on the 5 nm grid, and the placer may fold further where that gives a narrower cell.
- `--height single` (3.78 um) or `--height double` (7.56 um, the default). The two heights of one circuit need two cell names, one `.SUBCKT` each, because the layout, the LEF and `signoff extract`'s netlist are all named by the cell.

By hand on this machine (8 cores) at commit b6f03e1, the example took 9.5 s to build, 6.2 s for the four checks, 0.9 s to extract and 0.8 s to simulate, and printed `a0_rise_y_rise_ps = 79.5` and `clk_fall_y_fall_ps = 155.9`. The same bench on the extracted sudyn_sfld_or8_1 (by hand, same commit) printed 106.2 and 137.5 ps, against 109.8 and 141.6 ps in that cell's typical Liberty at 0.02 ns and 5 fF, whose slew is taken from 20 to 80 % where the bench's 20 ps ramp is from 0 to 100 %. `tests/test_readme_loop.py` runs the block above as written, with `PDK` set to another value, and fails if any command fails or the bench prints no delay.

## Characterisation

    make characterize   # Liberty of both corners into build/lib from the extracted netlists
    make liberty        # and refreshes lib/, verilog/ and doc/datasheets/ from it
    make liberty-extension   # the same for the cells outside the central four (EXTENSION in the Makefile)

The committed Liberty files of the central cells are `lib/sudyn_typ_1p20V_25C.lib` and `lib/sudyn_slow_1p08V_125C.lib`, and those of the other cells `lib/sudyn_ext_typ_1p20V_25C.lib` and `lib/sudyn_ext_slow_1p08V_125C.lib`, so a design that uses the whole library reads both files of its corner. Each cell has its input checks (setup of an input's fall to CLK rise, and for footless cells how late an input may fall after CLK falls and how early it may rise before CLK rises). Beside each Liberty file, a CSV of the same name ending in `.inputs_high.csv` gives the supply current of an ECCD gate with inputs held high through precharge, and holds only its header where the library has no ECCD gate. `verilog/` holds the cell models with specify blocks and `doc/datasheets/` a sheet per cell, both generated from them. The method is in `doc/characterization.rst`.

## Block

    make block          # the routed tag comparator of block/ into build/block (OpenROAD-flow-scripts, FLOW_HOME)
    make block-sim      # gate-level run of its routed netlist over 44 cycles

The block places the central row cells beside sg13g2 flops, latches and a Yosys-mapped comparator, with its own tracks and a power grid that stays off the rows (`block/README.md`). `signoff run signoff/central.toml` judges its DRC and LVS (`routed`).

## Cells

| cell | height | function | area (um2) |
|---|---|---|---|
| sudyn_sfld_or8_1 | double | Y = CLK & (A0 \| ... \| A7), footless | 25.40 |
| sudyn_eccd_or8_1 | double | Y = CLK & (A0 \| ... \| A7), current comparison, MK1 biased by VBIAS | 50.80 |
| sudyn_eccd_or4_1 | single | Y = CLK & (A0 \| ... \| A3), current comparison, MK1 biased by VBIAS | 47.17 |
| sudyn_eccd_ref | double | VBIAS for every MK1 of a block, no logic | 29.03 |
| sudyn_sfld_or16_1 | double | Y = CLK & (A0 \| ... \| A15), footless | 39.92 |
| sudyn_eccd_or16_1 | double | Y = CLK & (A0 \| ... \| A15), current comparison, MK1 biased by VBIAS | 65.32 |
| sudyn_ckd_or8_1 | double | Y = CLK & (A0 \| ... \| A7), footless, conditional keeper; each input rises within its window after CLK | 47.17 |

Every cell is designed for VDD from 1.08 to 1.2 V and from 25 to 125 C, the span of the two corners. Below 25 C at 1.08 V the ECCD gates still evaluate, but more slowly: with slow transistors at -40 C the slowest input takes 2.16 ns to Y in the OR4, 1.10 ns in the OR8 and 1.33 ns in the OR16 (`signoff sim signoff/sudyn.toml eccd_eval --corner slow_1p08V_125C --at temp=-40,0 --at vdd=1.08` at commit aeb186d), beyond the 1 ns they are held to from 25 C up.

The areas of sudyn_sfld_or8_1 are the figure `NAME.area_um2` of `signoff run signoff/central.toml` at commit b6cb08e, and that of sudyn_sfld_or16_1 is from `signoff run signoff/sudyn.toml` in `make stage2` at commit 96e2d2b. Those of the three ECCD gates and the reference are from `signoff run signoff/sudyn.toml --only drc,lvs,abutment,lef,original,logic,liberty,arcs` at commit aeb186d, where their PDN and mirror were lengthened. That of sudyn_ckd_or8_1 is from `signoff run signoff/sudyn.toml --only drc,lvs,lef,original,abutment` on the working tree over commit 22d1330, when the cell was added. The kit's static OR16 (four sg13g2_nor4_1 into an sg13g2_nand4_1) takes 54.43 um2; `doc/benches.rst` compares its delay with the OR16 pair. The kit's static OR8 (two sg13g2_nor4_1 into an sg13g2_nand2_1) takes 29.03 um2. The first generator drew sudyn_sfld_or8_1 in the same 3.36 by 7.56 um.

The generator's own test cells (static CMOS at the kit's widths, in `tests/cases/generator/`) are judged by `signoff run signoff/cases.toml --only drc,lvs,lef,original`.

Every domino cell expects its inputs low whenever CLK is low, rising at most once during evaluation and falling at the latest with CLK. An ECCD gate still evaluates correctly with an input held high through precharge, but then draws about 0.12 mA (the CSV above), so a block should gate its inputs with CLK as `block/` does. The ECCD cells take VBIAS from one `sudyn_eccd_ref`; their sizes come from the search in `doc/eccd_sizing.rst`. The conditional-keeper OR8 also asks each input to rise within its window after CLK, before its large keeper turns on: the Liberty gives it as the `rise_constraint` of each input's `setup_rising` group, a negative setup (`doc/ckd.rst`).
