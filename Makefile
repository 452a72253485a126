# gayfeather-cms: one channel of a hybrid soft X-ray imager, SKY130 transistor-level IP.
# `make channel CORNER=tt` runs the whole channel; `make test` runs every sign-off configuration.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER     ?= tt
CORNERS    := tt ss_cold ss_hot ff_hot
LEAVES     := gf_pixel gf_bias gf_ota gf_cmfb gf_acc gf_fa gf_vcm
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: gnuplot all build netlist seq layout macro channel corners mc crossings test core pixel model spectrum weights sequencer datasheet clean

all: netlist

# xschem headless writes each leaf as a .subckt; CI runs with an empty HOME, so make ~/.xschem first.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

# The sequencer, compiled for ngspice's d_cosim (Icarus): every channel bench runs it in the loop.
SEQ_VVP := build/seq/gf_seq_cosim.vvp
seq: $(SEQ_VVP)
$(SEQ_VVP): rtl/gf_seq.sv rtl/gf_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/gf_seq_cosim.sv rtl/gf_seq.sv

# Drawn cells: one Magic Tcl script a cell, the kit's generators; an assembly redraws its leaves
# in its own session, so its folder holds one consistent set of device cells.
.SECONDEXPANSION:
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := gf_ota gf_cmfb gf_acc gf_core gf_pixel gf_pixel_pair gf_fa gf_bias gf_vcm gf_out gf_channel gf_channel_pair
CORE_SRC := $(foreach c,gf_ota gf_cmfb gf_acc gf_core,layout/$(c).tcl)
OUT_SRC  := $(foreach c,gf_fa gf_ota gf_cmfb gf_out,layout/$(c).tcl) layout/wires.tcl
MACRO_SRC := $(CORE_SRC) $(OUT_SRC) $(foreach c,gf_pixel gf_bias gf_vcm gf_channel,layout/$(c).tcl)
layout: $(foreach c,$(DRAWN),build/layout/$(c)/$(c).mag)
build/layout/gf_core/gf_core.mag: $(CORE_SRC)
build/layout/gf_out/gf_out.mag: $(OUT_SRC)
build/layout/gf_channel/gf_channel.mag: $(MACRO_SRC)
build/layout/gf_channel_pair/gf_channel_pair.mag: $(MACRO_SRC) layout/gf_channel_pair.tcl
build/layout/gf_pixel_pair/gf_pixel_pair.mag: layout/gf_pixel.tcl
build/layout/%.mag: layout/$$(notdir $$*).tcl
	@mkdir -p $(dir $@)
	$(MAGIC) layout/$(notdir $*).tcl </dev/null >build/layout/$(notdir $*).log 2>&1 || { tail -20 build/layout/$(notdir $*).log; exit 1; }
	@test -s $@ || { echo "layout of $(notdir $*) not written"; tail -20 build/layout/$(notdir $*).log; exit 1; }

# The macro's GDS and LEF abstract (build/macro), from the macro's own Magic session
MACRO_VIEWS := build/macro/gf_channel.gds build/macro/gf_channel.lef
$(MACRO_VIEWS) &: build/layout/gf_channel/gf_channel.mag scripts/macro.tcl
	$(MAGIC) scripts/macro.tcl </dev/null >build/macro.log 2>&1 || { tail -20 build/macro.log; exit 1; }
	@for f in $(MACRO_VIEWS); do test -s $$f || { echo "$$f not written"; tail -20 build/macro.log; exit 1; }; done

# GDS, LEF and a picture of the macro (docs/gf_channel.png)
macro: $(MACRO_VIEWS)
	$(PYTHON_EXE) scripts/layout_png.py build/macro/gf_channel.gds docs/gf_channel.png 900
	@grep -E '^ *(SIZE|PIN|USE)' build/macro/gf_channel.lef

build: netlist seq layout $(MACRO_VIEWS)

# One bench at one corner, through signoff (it supplies models, corner, cells).
CHANNEL_RUN := build/signoff/channel.sim.channel/spec/channel
channel: build
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make channel: unknown corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2;; esac
	@echo "make channel: six frames of 0 to 3000 e through the whole channel at $(CORNER) (the macro"
	@echo "  extracted, gf_seq in the loop), one ngspice run of 19 to 22 minutes a corner beside the other"
	@echo "  runs in CI, less alone; gain and INL are printed at its end."
	signoff sim signoff/channel.toml channel --corner $(CORNER) --samples 0 | tee build/channel.$(CORNER).log
	@grep -E 'gain_fit_uv_e|inl_pct' build/channel.$(CORNER).log >/dev/null || { echo "make channel: no gain or INL printed"; exit 1; }

# Every bench at every corner of the locked limits (no sign-off verdict: `make test` gives that).
corners: build
	@for c in $(CORNERS); do for b in channel frame noise loop_acc loop_out startup wakeup pd acc_steps switch switch_acc ota; do \
	  signoff sim signoff/channel.toml $$b --corner $$c --samples 0 || exit 1; done; done

# The benches that matching moves, 10 fixed-seed mismatch samples each at tt; writes docs/mismatch.md.
mc: build
	tclsh scripts/mismatch.tcl

# Each block's shortest bench at the supply, temperature and passive crossings; writes docs/crossings.md.
crossings: build
	tclsh scripts/crossings.tcl

# Every configuration in signoff/, whole, through `signoff run`; ends with 'N passed, N failed'.
test: build
	@tclsh scripts/run_signoff.tcl

# The drawn core: each drawn cell's own sign-off (DRC, LVS, extraction, its bench), then the rows
# that the specification judges on the extracted core, at CORNER; a picture of the core.
core: build
	@set -o pipefail; for c in gf_ota gf_cmfb gf_acc gf_core; do signoff run signoff/$$c.toml | tail -n 1 || exit 1; done
	signoff sim signoff/channel.toml noise loop_acc loop_out acc_steps --corner $(CORNER) --samples 0 --out build/core.$(CORNER)
	signoff extract signoff/gf_core.toml gf_core
	$(PYTHON_EXE) scripts/layout_png.py build/extracted/gf_core.gds docs/gf_core.png 1200

# The drawn pixel and the adjacent-pixel pair: each one's sign-off, the pair's transient frame at
# tt (outside CI), and a picture of the pair
pixel: build
	@set -o pipefail; for c in gf_pixel gf_pixel_pair; do signoff run signoff/$$c.toml | tail -n 1 || exit 1; done
	signoff sim sweeps/pair_frame.toml pair_frame --corner tt --out build/pair_frame
	signoff extract signoff/gf_pixel_pair.toml gf_pixel_pair
	$(PYTHON_EXE) scripts/layout_png.py build/extracted/gf_pixel_pair.gds docs/gf_pixel_pair.png 900

# The real-number model: block runs at CORNER give its parameters (build/model/CORNER/params.txt),
# with the noise run that the spectrum needs, then a transistor frame and the model on the same
# charges; prints each parameter with its run.
MODEL_RUN = build/model/sim.$(CORNER)/spec/model/$(CORNER)
model: build
	@mkdir -p build/model/$(CORNER)
	@rm -f $(MODEL_RUN)/params.txt
	MODEL_NOISE=1 signoff sim signoff/channel.toml model --corner $(CORNER) --samples 0 --out build/model/sim.$(CORNER)
	@test -s $(MODEL_RUN)/params.txt || { echo "make model: no parameters written (see $(MODEL_RUN)/command.log)"; exit 1; }
	@grep -q "^gain_err_pct = " $(MODEL_RUN)/command.log || { echo "make model: the model bench did not finish (see $(MODEL_RUN)/command.log)"; exit 1; }
	@cp $(MODEL_RUN)/params.txt build/model/$(CORNER)/params.txt
	@cat $(MODEL_RUN)/command.log

# Mn K-alpha and K-beta events through the model at CORNER's parameters, made by `make model` if
# missing; a fixed seed; histogram in docs/spectrum.png
EVENTS       ?= 5000
MODEL_PARAMS ?= build/model/$(CORNER)/params.txt
$(MODEL_PARAMS):
	$(MAKE) model CORNER=$(CORNER)
spectrum: $(MODEL_PARAMS) gnuplot
	tclsh scripts/spectrum.tcl -events $(EVENTS) $(MODEL_PARAMS)

# an event's weight by its arrival tick (docs/weights.png)
weights: $(MODEL_PARAMS) gnuplot
	tclsh scripts/weights.tcl $(MODEL_PARAMS)

# Plots need gnuplot (Debian's gnuplot-nox); installed here where it is missing
gnuplot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

# The datasheet's tables and curves from the last `make test` (build/signoff); RUN names that run
RUN ?= the last make test
datasheet: gnuplot
	tclsh scripts/plots.tcl "$(RUN)"
	tclsh scripts/datasheet.tcl "$(RUN)"

# gf_seq: its self-checking bench around the model, the Icarus reset test, the OpenROAD flow
sequencer:
	tclsh scripts/seq_bench.tcl
	tclsh scripts/seq_reset.tcl
	tclsh flow/run.tcl
