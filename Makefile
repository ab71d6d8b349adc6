# tarsize flow: tool, cell views, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

JOBS ?= $(shell nproc)
# A copy of the tree (a fault's, say) builds in a folder of its own, because CMake's
# cache remembers the source folder it was made for.
TOOL_DIR ?= build/tool
TOOL := $(TOOL_DIR)/tarsize

# Every copy of the tree (each fault's, say) compiles through one shared compiler cache, so a copy
# builds only what its patch touches. Paths are taken relative to the copy's root. The locale stays
# out of the key because signoff's Python sets LC_CTYPE for the builds it starts, and with it in
# the key no fault copy found a single object of the main build.
CCACHE := $(shell command -v ccache 2>/dev/null)
ifneq ($(CCACHE),)
export CCACHE_DIR ?= /tmp/tarsize-ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
export CCACHE_SLOPPINESS := locale
LAUNCHER := -DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE)
endif
VIEWS := build/views
LIB := build/lib
CORNERS := tt ss fs_hot

.PHONY: all tool views commit-views extract precharge loop rescore lib commit-lib template test signoff library clean

all: library

# No debug information by default: it made the build tree 358 MB instead of 29 MB, and signoff
# copies the whole tree for every fault. BUILD_TYPE=RelWithDebInfo gives it back. -O1 compiles in
# about 70% of the CPU of -O2; the tool's own code is a small part of a characterisation, which
# is ngspice's, and the two gave the same Liberty.
BUILD_TYPE ?= Release
tool:
	cmake -S . -B $(TOOL_DIR) -DCMAKE_BUILD_TYPE=$(BUILD_TYPE) -DCMAKE_CXX_FLAGS_RELEASE="-O1 -DNDEBUG" $(LAUNCHER)
	cmake --build $(TOOL_DIR) -j $(JOBS) $(TOOL_TARGET)

# every cell the tool has a generator for
views: tool
	$(TOOL) --out $(VIEWS) $$($(TOOL) --list)

# committed copies of the small views; signoff's rebuilt check compares them with a fresh build
commit-views: views
	mkdir -p cells/lef cells/cdl
	for cell in $$($(TOOL) --list); do \
	  cp $(VIEWS)/lef/$$cell.lef cells/lef/ && \
	  cp $(VIEWS)/cdl/$$cell.cdl cells/cdl/ ; \
	done

# the netlists that signoff simulates, in build/extracted
extract: views
	signoff extract signoff/tarsize.toml -j $(JOBS) --out build/extract

# The CLK low phase of the evaluate stimulus, on the netlist of the committed sizes. It rewrites
# cells/sizes/tsz_mlfoot4_1.precharge.toml, which the loop, the characteriser and the delay bench
# read, so run it before the loop and again on the loop's pick.
precharge: extract
	$(TOOL) precharge tsz_mlfoot4_1

# The sizing loop rewrites cells/sizes/tsz_mlfoot4_1.toml, its picks and its report. Each
# candidate is drawn, extracted and scored in build/loop, five corners side by side.
LOOP_COUNT ?= 40
loop: tool
	$(TOOL) loop --count $(LOOP_COUNT) tsz_mlfoot4_1

# the committed sizes scored again, after a change to the generator or the kit
rescore: tool
	$(TOOL) loop --rescore tsz_mlfoot4_1

# one ngspice session per corner, corners side by side; Verilog from the typical library
lib: extract
	$(MAKE) --no-print-directory -j $(JOBS) $(addprefix lib-,$(CORNERS))
	$(TOOL) verilog --lib $(LIB)/tt/tarsize_tt.lib --out $(LIB)/verilog

# The transient step of each cell is studied once on its extracted netlist and recorded in
# cells/lib/steps_CORNER.toml. A record of another netlist, or none, makes the study run again, and
# signoff's rebuilt check then fails until the new record is committed. STUDY=1 ignores the records.
STEPS = $(if $(STUDY),,$(wildcard cells/lib/steps_$*.toml))
# Each setup and hold search starts at the committed library's value for its point. The search
# runs on a fixed grid and must see that point pass and the one below fail, so the library it
# makes is the same from any start; a value that has moved costs runs, not accuracy. COLD=1
# starts every search from the brackets extrapolated from its table alone, which is the run to
# make after a change to the characteriser's stimulus or search.
PREVIOUS = $(if $(COLD),,$(wildcard cells/lib/tarsize_$*.lib))
lib-%:
	OMP_NUM_THREADS=1 $(TOOL) characterise --corner $* --out $(LIB) $(if $(STEPS),--steps $(STEPS)) \
	  $(if $(PREVIOUS),--previous $(PREVIOUS)) $$($(TOOL) --list)

commit-lib: lib
	mkdir -p cells/lib cells/verilog
	cp $(foreach c,$(CORNERS),$(LIB)/$(c)/tarsize_$(c).lib) cells/lib/
	for c in $(CORNERS); do cp $(LIB)/$$c/steps.toml cells/lib/steps_$$c.toml; done
	cp $(LIB)/verilog/*.v cells/verilog/

template:
	$(PYTHON_EXE) tech/measure_template.py --out tech/template.toml

# the constraint re-check reads the libraries and the extracted netlists; they are made only if missing
test: tool
	@for corner in $(CORNERS); do test -f $(LIB)/$$corner/tarsize_$$corner.lib || exit 1; done || $(MAKE) --no-print-directory lib
	ctest --test-dir $(TOOL_DIR) --output-on-failure -j $(JOBS)

signoff: lib
	signoff run signoff/tarsize.toml

library: signoff

clean:
	rm -rf build
