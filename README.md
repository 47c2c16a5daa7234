# foxtdc

foxtdc is a library of on-die timing monitors for a SKY130 shuttle slot. It is
made of pitch-matched full-custom slices (delay taps, a sampling flop,
encoders, oscillator stages) and the arrays tiled from them: a 16-tap
delay-line TDC in Release 1 and a bank of trimmed ring oscillators in
Release 2. Every slice shares one template (doc/slice_template.rst), is painted
by a Magic Tcl script on the sky130A tech file, and has a SPICE schematic
written from its circuit, apart from the layout.

## Commands

| command | does |
|---|---|
| `make` | paints every slice into build/gds, writes the LEF views into build/lef and build/site, extracts build/extracted with `signoff extract` (the slices, and the kit's sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__dfrtp_1 from the kit's GDS), tiles every array from its placement table into build/gds and writes its LEF, netlist and Verilog into build/arrays, places and routes the block foxtdc_monitor with OpenROAD and assembles its GDS into build/block, characterises every slice at every corner into build/lib, writes the Verilog models into build/verilog and the per-tap drift reports into build/reports |
| `make test` | runs `make`, the tcltest suite (`tclsh tests/all.tcl`) and `signoff run signoff/foxtdc.toml`, then prints signoff/pending |

Both commands run one job a core unless `-j` is given. On the build machine
(8 cores, Intel Xeon at 2.0 GHz) `make` took 5.8 minutes on a clean clone at
commit 8102a29, and `.ci/run`, which is `make test` on a clean clone, took
23.8 minutes at commit 3a078f8, of which `signoff run` took about 18.

`make views` copies rebuilt LEF, Liberty and Verilog over the committed views
after a layout or characterisation change. doc/characterisation.rst describes the
corners, input edges, tables and measurements, and the flop's aperture and
capture offset next to the kit's sky130_fd_sc_hd__dfrtp_1 extracted from its
layout, which `make` writes into build/reports/aperture.txt. `make
check-aperture` compares the capture offset that the flop's Liberty carries
with its flip point in that run. The bench benches/kit_delay.tcl, which
signoff runs at every corner, simulates the delay tap beside two
sky130_fd_sc_hd__inv_1 and the flop beside sky130_fd_sc_hd__dfrtp_1, every
netlist extracted from layout, for the stretch rows tap_vs_inv1_pair and
clkq_vs_dfrtp (doc/characterisation.rst, section Delay beside the kit). Test cases that fail and stay in are listed in tests/misses, and the
tcltest run prints them apart. `.ci/run` ends by printing its processor and
wall minutes, and doc/ci.rst gives the processor time of every stage of CI.
The extraction depends only on the part of signoff/foxtdc.toml that `signoff
extract` reads (build/extraction.toml, rewritten by tcl/extraction.tcl when
it changes), so a new bench or spec row does not recharacterise the library.

## Sign-off

The library is signed off by the command `signoff`, which is installed on the
build machine and configured in signoff/foxtdc.toml. The corners and limits of
the specification are in signoff/foxtdc.limits.toml, a locked copy that is
never edited. Only a run whose last line reads SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has failed only on the items listed in
signoff/pending, which also lists the parts of the plan not built yet.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| foxtdc__dlytap_1 | inverter-pair delay tap, Y = A | 10.88 x 4.08 | drawn, LVS and DRC clean, characterised at five corners |
| foxtdc__sampff_1 | sampling flip-flop, Q takes D on the rising CLK, RESET_B low clears Q | 10.88 x 4.08 | drawn, LVS and DRC clean, characterised at five corners with setup, hold, recovery, removal and pulse-width arcs |
| foxtdc__th2oh_1 | thermometer to one-hot, H = T AND NOT TN | 10.88 x 4.08 | drawn, LVS and DRC clean, characterised at five corners |
| foxtdc__welltap | well and substrate taps, row end and filler | 1.36 x 4.08 | drawn, LVS and DRC clean, in Liberty with its area only |
| foxtdc__tie | constant HI and LO outputs | 2.72 x 4.08 | drawn, LVS and DRC clean, characterised at five corners |

| array | function | size (um) | state |
|---|---|---|---|
| foxtdc__tdc16 | 16-tap delay-line TDC column: START runs down the taps (a dummy tap loads the last), STOP samples them, H[15:0] is one-hot | 184.96 x 12.24 | tiled from arrays/foxtdc__tdc16.place, LVS and DRC clean against the netlist written from its function; the function bench runs it against its Verilog model at four corners |

| block | contents | size (um) | state |
|---|---|---|---|
| foxtdc_monitor | foxtdc__tdc16's slices placed from its table, with block pins START, STOP, RESET_B and H[15:0] on met2 and VPWR and VGND on the rail ends | 190.40 x 20.40 | routed by OpenROAD with no violation, DRC and LVS clean in signoff routed |

doc/arrays.rst describes the placement tables, the tiler and the TDC column,
doc/tdc.rst the column's operation and its function bench
(benches/tdc_function.tcl, which signoff runs), and doc/block.rst the routed
block. `make picture` draws the block into
doc/block.png with KLayout. The remaining cells, arrays, benches and faults
are listed in signoff/pending.

## Tools

The build expects these tools on the PATH, at the versions found on the build
machine, and the sky130A PDK in `$PDK_ROOT`.

| tool | version | used for |
|---|---|---|
| Magic | 8.3.629 | painting, GDS, extraction (through signoff) |
| Netgen | 1.5.321 | LVS (through signoff) |
| ngspice | 45 | characterisation and benches |
| KLayout | 0.30.8 | the PDK's DRC deck (through signoff); its Python module ($PYTHON_EXE) draws the block's picture |
| OpenROAD | 26Q2 | routing of the block |
| OpenSTA | 3.1.0 | the function bench's SDF |
| Icarus Verilog | 13.0 | Verilog models and the function bench |
| tclsh | 8.6.16, with tcltest 2.5.9 | view writers and tests |
| GNU Make | 4.4.1 | build |
| signoff | 1.6c | sign-off |

Every package named in the requirements is served on the build machine. The
EDA tools and the PDK come with the machine image, and `.ci/run` installs the
Debian packages make, tcl8.6, patch and git.

## Layout of the repository

| path | holds |
|---|---|
| tech/ | slice template (slice.tcl), the site LEF, and corners.tcl, which reads the corners of the locked limits file |
| tcl/ | drawing procedures, Magic painter, LEF recorder, placement table reader, Magic tiler, the extraction part of the sign-off configuration |
| arrays/ | placement tables, and the scripts that write each array's netlist and Verilog from its function |
| block/ | the block file of foxtdc_monitor, its floorplan writer (tclsh), route script (OpenROAD), GDS assembly (Magic) and picture script |
| char/ | characteriser, tap edge data, Liberty and Verilog writers, per-tap drift check |
| lib/ | Liberty, one file a corner |
| cells/NAME/ | cell script, schematic, LEF and Verilog model |
| benches/ | proof benches, run by signoff at their corners |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | tcltest files, fault patches (tests/faults), own inputs (tests/cases) and files taken from elsewhere (tests/fixtures) |
| doc/ | slice template, arrays, routed block, characterisation, CI run time and design review |
