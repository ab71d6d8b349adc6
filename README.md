# tarsize

tarsize is a small library of domino equality-compare cells for IHP SG13G2, with the C++17 tool that draws them. The tool reads the kit's own rule table, layer maps and LEF, draws each cell in the 3.78 um row of sg13g2_stdcell, and writes its GDS, LEF and CDL. It then characterises each cell on the netlist extracted from its own layout into Liberty at tt, ss and fs_hot, and writes a Verilog model whose specify block comes from the typical Liberty (doc/charlib.rst). Cells abut the kit's cells and carry their own substrate and well ties, like the kit's. The sizes of tsz_mlfoot4_1 come from the tool's sizing loop, which judges every candidate on the netlist extracted from its own layout (doc/loop.rst).

| cell | function | notes |
| --- | --- | --- |
| tsz_hskeep_1 | Y = !D | high-skew output inverter with a PMOS keeper on D, driven by a feedback inverter from D |
| tsz_pcdrv_4 | X = CK | precharge clock driver, two inverters skewed for a fast rising edge |
| tsz_mlfoot4_1 | MISS = CLK & ((A0^B0) \| ... \| (A3^B3)) | footed 4-bit match line, complements made inside, 46 sites (doc/mlfoot4.rst) |

The footless and current-mirror match lines, the slices, the domino OR and the static fallback are not drawn yet. `signoff/pending` lists every open item.

## Build and test

The project needs the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout's Python module in `$PYTHON_EXE`, ngspice with its shared library (libngspice), Magic, Netgen, OpenROAD, OpenSTA, Yosys, Icarus Verilog, and `signoff`, the sign-off command on the machine's PATH. Debian packages: cmake, g++, make, ccache, nlohmann-json3-dev, libtoml11-dev and catch2 (`.ci/run` installs them). With ccache, every copy of the tree (each fault's) shares one compiler cache, `$CCACHE_DIR` or `/tmp/tarsize-ccache`, so a fault's copy compiles only the file its patch touches; the test faults/keeper_width_halved_build checks that. The tool builds at -O1 without debug information, because signoff copies the whole build tree for every fault and the compile is a large part of CI, and toml11's parser is compiled once for the whole tool (src/toml/instances.cpp); `make tool BUILD_TYPE=RelWithDebInfo` gives a debug build.

On a fresh machine, from the top of the checkout:

    make library    # build the tool, draw every cell, extract, characterise, run signoff
    make lib        # draw, extract (signoff extract) and characterise into build/lib
    make test       # build the tool and run the unit tests (runs make lib first if build/lib is empty)
    make precharge  # the CLK low phase of the evaluate stimulus, on the committed sizes (about 13 minutes on 5 cores)
    make loop       # re-size tsz_mlfoot4_1 on its extracted layout (about 21 minutes on 5 cores)
    make rescore    # score the committed sizes again, after the generator or the kit changed

`make library` ends with `signoff run signoff/tarsize.toml`. Only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the best verdict is `SIGNOFF OPEN`, and no release is cut.

`make commit-views` copies the LEF and CDL of a fresh build into `cells/`, and `make commit-lib` copies the Liberty (`cells/lib/tarsize_CORNER.lib`), the transient step records (`cells/lib/steps_CORNER.toml`) and the Verilog (`cells/verilog`) of a fresh characterisation, where they are committed. A cell whose extracted netlist matches its step record skips the step study; `make lib STUDY=1` studies every cell again (doc/charlib.rst, Transient step). Each setup and hold search starts at the committed library's value for its point and lands on the same value from any start; `make lib COLD=1` starts them from the table alone (doc/charlib.rst, Threshold searches). Characterisation takes several minutes, most of it the setup and hold searches of tsz_mlfoot4_1; `build/lib/CORNER/report.txt` gives each cell's wall and CPU time and every search with its runs. `.ci/run` prints the wall and CPU time of every step (doc/ci.rst). After a change to a cell, `make lib` must run again before `make test`, because the tests read the libraries and netlists in build/. After a change that moves the layout of tsz_mlfoot4_1, the test agreement/provenance_committed fails until `make rescore` (or `make loop`) has written sizes and picks from the new extraction. The evaluate delay runs on data that has stood through a CLK low phase whose length is kept in `cells/sizes/tsz_mlfoot4_1.precharge.toml`; `make precharge` chooses it again on the extracted netlist and runs the sweep over every matching pattern (doc/loop.rst, Standing data), and a loop whose pick moved the netlist is followed by `make precharge` and, if the length moved, `make rescore`. `make template` measures the row template again from the kit's sg13g2_inv_1 and sg13g2_fill_1 into `tech/template.toml`.

## Layout

| path | contents |
| --- | --- |
| src/geom | rectangles, cells, instances, GDS and LEF writers |
| src/tech | readers for the kit's rule table, layer maps and LEF, and the row template |
| src/circuit | circuit description and CDL writer |
| src/sim | corners and model lines, the libngspice session, measures on waveforms, the standing-data stimulus and its states |
| src/charlib | characteriser, Liberty reader and writer, Verilog writer |
| src/sizing | the sizing loop, its figures and its search, and the precharge study |
| src/cells | the row builder and one generator per cell |
| tech/ | the row template and the script that measures it |
| cells/ | sizes (chosen on the schematic, or written by the loop with its picks, report and precharge record) and the committed views (LEF, CDL, Liberty, Verilog) |
| benches/ | plain ngspice benches; mlfoot4_delay runs through a script that gives it the loop's pick for its corner and the low phase of the precharge record, the script mlfoot4_width re-simulates the CLK low width of the committed Liberty at each of its points (doc/rules.rst, Precharge recovery), and the script hskeep_path times kit gates into D of tsz_hskeep_1 with OpenSTA and ngspice (doc/charlib.rst, Static cells) |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | unit tests, our own test inputs, deliberate test bugs |
| doc/ | design notes and the design review table |
