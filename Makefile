# tarsize flow: tool, cell views, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

JOBS ?= $(shell nproc)
# A copy of the tree (a fault's, say) builds in a folder of its own, because CMake's
# cache remembers the source folder it was made for.
TOOL_DIR ?= build/tool
TOOL := $(TOOL_DIR)/tarsize
VIEWS := build/views

.PHONY: all tool views commit-views template test signoff library clean

all: library

tool:
	cmake -S . -B $(TOOL_DIR) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(TOOL_DIR) -j $(JOBS) $(TOOL_TARGET)

# every cell the tool has a generator for
views: tool
	$(TOOL) --out $(VIEWS) $$($(TOOL) --list)

# committed copies of the small views; signoff's rebuilt check compares them with a fresh build
commit-views: views
	mkdir -p cells/lef cells/cdl cells/verilog
	for cell in $$($(TOOL) --list); do \
	  cp $(VIEWS)/lef/$$cell.lef cells/lef/ && \
	  cp $(VIEWS)/cdl/$$cell.cdl cells/cdl/ && \
	  cp $(VIEWS)/verilog/$$cell.v cells/verilog/ ; \
	done

template:
	$(PYTHON_EXE) tech/measure_template.py --out tech/template.toml

test: tool
	ctest --test-dir $(TOOL_DIR) --output-on-failure -j $(JOBS)

signoff: views
	signoff run signoff/tarsize.toml

library: views signoff

clean:
	rm -rf build
