# HESPER build: measurement programs (C++17), the logic's Verilator benches, its co-simulation library and the model.
# `make` builds what the benches need; `make model-run` runs the main job (the model at tt, in seconds);
# `make loop` runs the transistor loop deck at tt; `make test` runs the tests.
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build
MEAS_SRC := $(wildcard meas/*.cpp)
MEAS_BIN := $(patsubst meas/%.cpp,$(BUILD)/meas/%,$(MEAS_SRC))

.PHONY: all meas test loop clean
all: meas tb cosim

meas: $(MEAS_BIN)

$(BUILD)/meas/%: meas/%.cpp meas/wave.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

clean:
	rm -rf $(BUILD)

# Deck A of the whole transistor DLL at the typical corner (26 minutes on one core of this machine, twice that on a
# slower one), then the lock-transient plot from that run's waveforms.
LOOP_RUN := $(BUILD)/signoff/hesper.sim.loop/spec/loop/tt
loop: all plot-deps
	signoff sim signoff/hesper.toml loop --corner tt
	$(PLOT_PYTHON) tools/plot_lock.py $(LOOP_RUN) doc/img/lock_transient.png

# The tests: the project's copies of the locked files, the logic bench alone (its cases, quickly), then the
# whole sign-off, whose last line is its verdict (only SIGNOFF PASS is signed off), and the pending list.
test: all
	signoff lock
	$(MAKE) --no-print-directory gatelength
	./build/tb/hesper_tb | tail -n 3
	$(MAKE) --no-print-directory meastest
	$(MAKE) --no-print-directory settlecheck
	python3 tools/results_table.py --self-test
	signoff run signoff/hesper.toml; status=$$?; \
	    echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending; exit $$status

# ---- The logic: its Verilator bench (tb/) and its d_cosim library for ngspice (build/cosim/hesper_cosim.so).
VERILATOR ?= verilator
RTL       := rtl/hesper_logic.sv
VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
.PHONY: tb cosim
tb: $(BUILD)/tb/hesper_tb

$(BUILD)/tb/hesper_tb: $(RTL) tb/hesper_tb.cpp
	@mkdir -p $(BUILD)/tb
	$(VERILATOR) --cc --exe --build -j 2 -Wall -Wno-fatal --public-flat-rw --top-module hesper_logic --prefix Vhesper_logic \
	    --Mdir $(BUILD)/tb/obj -CFLAGS -std=c++17 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" -o ../hesper_tb $(RTL) tb/hesper_tb.cpp > $(BUILD)/tb/build.log 2>&1 \
	    || { tail -30 $(BUILD)/tb/build.log; exit 1; }

# vlnggen (ngspice's script) runs Verilator and links the shared library that d_cosim loads; it names the
# library after the first *.v argument, here none, so the result is renamed. The port order is checked.
cosim: $(BUILD)/cosim/hesper_cosim.so

$(BUILD)/cosim/hesper_cosim.so: rtl/hesper_cosim.sv $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b $(VLNGGEN) -- --top-module hesper_cosim -CFLAGS -O2 \
	    $(abspath rtl/hesper_cosim.sv) $(abspath $(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,rdata,15,0)' 'VL_DATA(,dout,25,0)' \
	    | cmp -s - $(BUILD)/cosim/_obj_dir/outputs.h || { echo "d_cosim output order changed"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(,din,25,0)' \
	    | cmp -s - $(BUILD)/cosim/_obj_dir/inputs.h || { echo "d_cosim input order changed"; exit 1; }
	mv $(BUILD)/cosim/.so $@

# ---- The logic's loads on the DLL's ports for the decks that place them (benches/logic_loads.sh, generated from the RTL
# by tools/logic_loads.sh with yosys): `make logic-loads` writes it; `make all` checks that it is up to date.
.PHONY: logic-loads logic-loads-check
all: logic-loads-check
logic-loads:
	bash tools/logic_loads.sh benches/logic_loads.sh

logic-loads-check: $(BUILD)/logic_loads.ok

$(BUILD)/logic_loads.ok: tools/logic_loads.sh benches/logic_loads.sh $(RTL) rtl/hesper_selftest.sv rtl/hesper_freq.sv
	@mkdir -p $(BUILD)
	bash tools/logic_loads.sh $(BUILD)/logic_loads.sh
	@cmp -s $(BUILD)/logic_loads.sh benches/logic_loads.sh \
	    || { echo "benches/logic_loads.sh is not what the RTL gives: run make logic-loads"; exit 1; }
	@touch $@

# ---- Every transistor of the netlists and the benches' decks at the kit's one gate length, 21 nm (the check's own
# cases first: a longer device, an unparsed l and an unknown model must fail it).
.PHONY: gatelength
gatelength:
	python3 tools/gate_length.py --self-test
	python3 tools/gate_length.py --listed tests/gate_length_listed.txt spice benches

# ---- The results tables of the datasheet and the README, from a whole sign-off run's figures (its spec/values.csv):
# make results-table RUN=build/signoff/hesper-base NAME=CI-14 rewrites their generated blocks (every row, the
# locked rows, and every row of signoff/pending). BENCHES="--bench line=DIR ..." takes a bench rerun alone (see
# tools/results_table.py).
.PHONY: results-table
results-table:
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo "give RUN=<run folder> NAME=<run name>"; exit 1; }
	python3 tools/results_table.py $(BENCHES) --write doc/datasheet.md $(RUN) $(NAME)
	python3 tools/results_table.py $(BENCHES) --write README.md $(RUN) $(NAME)

# ---- The measurement programs' tests: synthetic inputs with known answers, one line a case and a count.
.PHONY: meastest
meastest: meas $(BUILD)/tests/meas/wave_test
	bash tests/meas/run.sh

$(BUILD)/tests/meas/wave_test: tests/meas/wave_test.cpp meas/wave.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

# ---- The events bench's stop-code prediction (meas/settle) against the logic itself (tests/settle): the logic
# bench's behavioural loop started from the bench's preset at 360 lock points through every band overlap.
.PHONY: settlecheck
settlecheck: $(BUILD)/tests/settle/settle_check $(BUILD)/meas/settle
	$(BUILD)/tests/settle/settle_check $(BUILD)/meas/settle $(BUILD)/tests/settle

$(BUILD)/tests/settle/settle_check: $(RTL) tb/hesper_tb.cpp tests/settle/settle_check.cpp
	@mkdir -p $(BUILD)/tests/settle
	$(VERILATOR) --cc --exe --build -j 2 -Wall -Wno-fatal --public-flat-rw --top-module hesper_logic --prefix Vhesper_logic \
	    --Mdir $(BUILD)/tests/settle/obj -CFLAGS -std=c++17 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    -o ../settle_check $(RTL) $(abspath tests/settle/settle_check.cpp) > $(BUILD)/tests/settle/build.log 2>&1 \
	    || { tail -30 $(BUILD)/tests/settle/build.log; exit 1; }

# ---- The self-test controller and the frequency counter (submodules of the logic: every build of the logic
# takes their files), their Verilator unit benches, and the logic's reset test in Icarus (`make reset-test`).
RTL_SUB := rtl/hesper_selftest.sv rtl/hesper_freq.sv
RTL     += $(RTL_SUB)
$(BUILD)/tb/hesper_tb $(BUILD)/cosim/hesper_cosim.so $(BUILD)/model/hesper_model $(BUILD)/tests/settle/settle_check: $(RTL_SUB)
.PHONY: unit reset-test
unit: $(BUILD)/tb/hesper_st_tb $(BUILD)/tb/hesper_freq_tb

$(BUILD)/tb/hesper_st_tb: rtl/hesper_selftest.sv tb/hesper_st_tb.cpp
	@mkdir -p $(BUILD)/tb
	$(VERILATOR) --cc --exe --build -j 2 -Wall -Wno-fatal --top-module hesper_selftest --prefix Vhesper_selftest \
	    --Mdir $(BUILD)/tb/st_obj -CFLAGS -std=c++17 -o ../hesper_st_tb $^ > $(BUILD)/tb/st_build.log 2>&1 \
	    || { tail -30 $(BUILD)/tb/st_build.log; exit 1; }

$(BUILD)/tb/hesper_freq_tb: rtl/hesper_freq.sv tb/hesper_freq_tb.cpp
	@mkdir -p $(BUILD)/tb
	$(VERILATOR) --cc --exe --build -j 2 -Wall -Wno-fatal --public-flat-rw --top-module hesper_freq --prefix Vhesper_freq \
	    --Mdir $(BUILD)/tb/freq_obj -CFLAGS -std=c++17 -o ../hesper_freq_tb $^ > $(BUILD)/tb/freq_build.log 2>&1 \
	    || { tail -30 $(BUILD)/tb/freq_build.log; exit 1; }

reset-test:
	bash tests/reset/run.sh $(BUILD)/tests/reset $(RTL)

# ---- The model (model/): the event-driven DLL around its own Verilated build of the logic (build/model/), the
# comparison with the transistor loop deck and its tests. `make model-run` runs it at tt from model/fits/tt.txt.
MODEL_SRC := model/hesper_model.cpp model/sim.hpp model/blocks.hpp
.PHONY: model model-test model-run
model: $(BUILD)/model/hesper_model $(BUILD)/model/model_compare
# `make` builds the model (its bench builds nothing), and `make test` runs its comparison's tests.
all: model
test: model-test

$(BUILD)/model/hesper_model: $(MODEL_SRC) $(RTL)
	@mkdir -p $(BUILD)/model
	$(VERILATOR) --cc --exe --build -j 2 -Wno-fatal --top-module hesper_logic --prefix Vhesper_logic \
	    --Mdir $(BUILD)/model/obj -CFLAGS "-std=c++17 -I$(abspath model)" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    -o ../hesper_model $(RTL) $(abspath model/hesper_model.cpp) > $(BUILD)/model/build.log 2>&1 \
	    || { tail -30 $(BUILD)/model/build.log; exit 1; }
	@touch $@

$(BUILD)/model/model_compare: model/model_compare.cpp model/compare.hpp model/blocks.hpp meas/wave.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BUILD)/model/compare_test: model/compare_test.cpp model/compare.hpp model/blocks.hpp meas/wave.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

model-test: $(BUILD)/model/compare_test $(BUILD)/model/hesper_model
	@mkdir -p $(BUILD)/model/compare_test_runs
	$(BUILD)/model/compare_test $(BUILD)/model/hesper_model model/fits $(BUILD)/model/compare_test_runs

model-run: model plot-deps
	$(BUILD)/model/hesper_model demo model/fits/tt.txt $(BUILD)/model/demo_tt.txt
	$(PLOT_PYTHON) tools/plot_model.py $(BUILD)/model/demo_tt.txt doc/img/model_lock.png

# The plots: Debian's Python with Debian's matplotlib, installed here when it is missing (a new machine has none).
PLOT_PYTHON ?= /usr/bin/python3
.PHONY: plot-deps
plot-deps:
	@$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || { apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; }
	@$(PLOT_PYTHON) -c 'import matplotlib' || { echo "no matplotlib for $(PLOT_PYTHON)"; exit 1; }

# ---- The self-test bench's controller for d_cosim (build/cosim/hesper_selftest_cosim.so): hesper_selftest alone in
# its vector wrapper (benches/selftest/hesper_selftest_cosim.sv), built by vlnggen in its own folder. It follows the
# logic's library because that rule empties build/cosim. The port order is checked as for the logic.
ST_COSIM := $(BUILD)/cosim/hesper_selftest_cosim.so
.PHONY: st-cosim
all: st-cosim
st-cosim: $(ST_COSIM)

$(ST_COSIM): benches/selftest/hesper_selftest_cosim.sv rtl/hesper_selftest.sv $(BUILD)/cosim/hesper_cosim.so
	rm -rf $(BUILD)/cosim/st && mkdir -p $(BUILD)/cosim/st
	cd $(BUILD)/cosim/st && ngspice -b $(VLNGGEN) -- --top-module hesper_selftest_cosim -CFLAGS -O2 \
	    $(abspath benches/selftest/hesper_selftest_cosim.sv) $(abspath rtl/hesper_selftest.sv) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	@test -f $(BUILD)/cosim/st/.so || { tail -20 $(BUILD)/cosim/st/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(,dout,27,0)' \
	    | cmp -s - $(BUILD)/cosim/st/_obj_dir/outputs.h || { echo "d_cosim output order changed (self-test)"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,din,13,0)' \
	    | cmp -s - $(BUILD)/cosim/st/_obj_dir/inputs.h || { echo "d_cosim input order changed (self-test)"; exit 1; }
	mv $(BUILD)/cosim/st/.so $@

# ---- The wire-doubling run: every bench with the line's and the selector's wire loads doubled (wires = doubled,
# in build/signoff/hesper-doubled), then the table doc/wire-doubling.md and the plot doc/img/margins.png against the
# base run of the same commit (build/signoff/hesper-base, from `signoff run signoff/hesper.toml`). The table and
# the plot are made whatever the run's verdict; the target then fails as the run did.
.PHONY: doubled
doubled: plot-deps
	signoff run signoff/hesper.toml -D wires=doubled; rc=$$?; \
	    $(PLOT_PYTHON) tools/doubled_table.py && $(PLOT_PYTHON) tools/plot_margins.py && exit $$rc
