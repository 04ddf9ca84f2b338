# Tag comparator block

The block compares an 8-bit tag with a stored 8-bit key and drives three match outputs from the sudyn domino gates. It is placed and routed by OpenROAD-flow-scripts on ihp-sg13g2, with our LEF, Liberty (typ_1p20V_25C and slow_1p08V_125C as the flow's corners `typ` and `slow`) and GDS added to the platform's views.

## Design

The tag and the key are registered on the rising edge of `clk`. Their XOR, the mismatch bits, is launched by flip-flops clocked by the inverted clock, so every domino input changes only while CLK is low. The gates evaluate while CLK is high:

- `u_sfld` (sudyn_sfld_or8_1) takes the eight mismatch bits, each ANDed with CLK by its own sg13g2_and2_1, because a footless input must be low whenever CLK is low.
- `u_eccd8` (sudyn_eccd_or8_1) takes the same eight bits directly.
- `u_eccd4` (sudyn_eccd_or4_1) takes bits 3 to 0.
- `u_ref` (sudyn_eccd_ref) drives the one VBIAS net of both ECCD gates.

Each domino output goes to an sg13g2_dlhq_1 latch that is open while CLK is high and closes before the output precharges. The output registers take the inverted latch values at the next rising edge, so a tag sampled at one rising edge reaches the outputs after the second rising edge that follows.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | clock, 5 ns period in the SDC |
| `load` | input | stores `tag` as the key at the rising edge |
| `tag[7:0]` | input | tag to compare |
| `hit` | output | tag equals key, through the footless OR8 |
| `hit_eccd` | output | tag equals key, through the ECCD OR8 |
| `hit_low` | output | `tag[3:0]` equals `key[3:0]`, through the ECCD OR4 |

## Timing

The clock propagates through each domino gate's CLK to Y arc, so OpenSTA checks the capture latches with the domino output as clock used as data. The hold check of a latch at the falling edge is therefore made against the precharge delay (CLK fall to Y fall), and its setup check against evaluation, with time borrowed through the open latch.

Data checks in `constraint.sdc` hold every ECCD input, and the data input of every AND gate in front of the footless gate, from the falling edge to the next rising edge at that gate, with 0.05 ns on either side. `report_domino.tcl` writes both kinds of check for each corner to `build/block/reports/6_domino.rpt`.

## Floorplan and power

- The core is 60.48 by 60.48 um from (18.24, 18.90), eight sudyn_dh rows over sixteen CoreSite rows, in a die of 96.96 by 98.28 um.
- Vertical tracks lie every 0.48 from the die origin, where the sudyn pins land. The horizontal routing tracks (Metal3, Metal5) lie every 0.42 but half a pitch off the rows, for the reason given in `make_tracks.tcl`.
- The power grid is a TopMetal1 and TopMetal2 ring. The Metal1 rails run out to the ring and meet it only there, so no via stack lands on a row.
- The VBIAS net is marked dont_touch, so the resizer never buffers it.

## Running

    make cells              # the sudyn GDS that the flow merges
    make -C block           # the whole flow into build/block
    block/sim/run.sh final  # gate-level simulation of the routed netlist
    block/sim/run.sh synth  # the same on the synthesised netlist

`FLOW_HOME` and `PDK_ROOT` must be set. The flow uses four threads (`NUM_CORES`). The final database and layout are `build/block/6_final.odb` and `build/block/6_final.gds`. `check_route.tcl` stops the flow when the detailed router leaves any violation.

The testbench drives the tag through every mismatch bit going 0 to 1 and 1 to 0 in consecutive cycles, and two keys. At each falling edge it compares every domino output with the OR of the inputs it evaluated, and after the next rising edge it compares the outputs with those values. It also checks the input rules at the gate pins and the tag-to-output result. Delays come from the SDF that OpenSTA writes at the typical corner, reduced by `icarus_sdf.py` to the cell delays that Icarus can annotate (wire delays and timing checks are left out). `tests/test_block.py` runs it.

## Results

On this machine (8 cores, flow on 4), from a clean `build/block`:

| Figure | Value |
|---|---|
| flow wall time | 309 s, 217 s of it in detailed routing |
| instances | 301, of which 169 are fill and decap cells |
| logic | 27 flip-flops, 3 latches, 4 sudyn cells, 35 buffers, 27 tie cells |
| detailed route | 0 violations after 6 iterations |
| KLayout DRC of 6_final.gds | 9 markers, all global density (no fill is drawn) |
| worst setup slack | 0.00 ns (latch borrowing), no violation |
| worst hold slack | 0.14 ns, latch of `u_sfld` at typ |

The ECCD inputs of `u_eccd8` dominate the routing time. A1 to A7 lie in two rows 0.39 apart, 0.48 apart along the row, with the cell's Metal2 above and below, so each must leave by Via2 to Metal3 at its landing, and the router settles them only in its stubborn-tile iteration.
