CONFIG  := signoff/gleam-link.toml
CORE_CONFIG := signoff/core.toml
# the crossings that no corner holds: slow transistors, low passives, 1.62 V, 85 C, and fast
# transistors, high passives, 1.98 V, -40 C
CROSSING_CONFIG := signoff/crossing.toml
CORNERS := tt ss ss_hot ff ff_cold
CORNER  ?= tt
SAMPLES ?= 0
PYTHON  ?= python3

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# THE DRAWN CORE'S FILES
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := gl_tia gl_postamp gl_replica gl_dcr gl_bias gl_buffer
# the macro: gl_rx.tcl places the blocks and draws the wiring leaf through gl_wires.tcl
MACRO := gl_wires gl_rx
GDS := $(CORE:%=build/layout/%.gds) $(MACRO:%=build/layout/%.gds)

.PHONY: sim ac noise wake rewake powerup stb level light psrr stb_dcr test pytest signoff model eye layout draw extract plot curves flow seq corner-check

# BENCHES
# Every bench simulates the drawn core, so a missing or older GDS is drawn first.
sim ac noise wake rewake powerup stb level light psrr stb_dcr: corner-check $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) $(AT)

corner-check:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# CHECKS
# The drawn core is built first: both configurations simulate its extracted netlist.
test: pytest draw signoff
	cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	signoff run $(CROSSING_CONFIG)
	signoff run $(CORE_CONFIG)

# DRAWN CORE
$(GDS) &: $(CORE:%=layout/%.tcl) $(MACRO:%=layout/%.tcl) layout/lib.tcl
	$(MAKE) draw

# one Magic script a block, each sourcing layout/lib.tcl; build/layout/CELL.draw.log keeps its
# output. Then the macro from the blocks' GDS: gl_wires.gds, gl_rx.gds and its LEF, gl_rx.lef.
draw:
	@mkdir -p build/layout && rm -f $(GDS) build/layout/gl_rx.lef
	@for cell in $(CORE); do \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.draw.log 2>&1; \
	  test -s build/layout/$$cell.gds || { grep -i error build/layout/$$cell.draw.log; echo "make draw: no $$cell.gds" >&2; exit 1; }; \
	  grep -E '^gl_.*um$$' build/layout/$$cell.draw.log; \
	done
	@$(MAGIC) layout/gl_rx.tcl < /dev/null > build/layout/gl_rx.draw.log 2>&1; \
	  for file in $(MACRO:%=%.gds) gl_rx.lef; do \
	    test -s build/layout/$$file || { grep -i error build/layout/gl_rx.draw.log; echo "make draw: no $$file" >&2; exit 1; }; \
	  done; \
	  grep -E '^gl_.*um$$' build/layout/gl_rx.draw.log

# Magic's DRC and netgen, for the designer
layout: draw
	@status=0; for cell in $(CORE) $(MACRO); do PDK_ROOT=$(PDK_ROOT) sh layout/check.sh $$cell || status=1; done; exit $$status

# the sign-off's own extraction, build/extracted/CELL.spice, which the benches simulate
extract: draw
	signoff extract $(CORE_CONFIG) $(CORE) $(MACRO)

# the layout plots beside the README, from the drawn GDS (KLayout's Python): the blocks side by
# side, and the macro
plot: draw
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/plot.py layout/core.png $(CORE:%=build/layout/%.gds)
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/plot.py layout/gl_rx.png build/layout/gl_rx.gds

# the datasheet's curves in doc/img/, from one run of each bench at tt (build/curves/ keeps their raw files)
curves: draw
	$(PYTHON) doc/curves.py

# LOGIC
# the sequencer's self-checking bench and reset test in Icarus; prints failures and unknown_outputs
seq:
	sh benches/seq.sh

# THE MODEL
# make model CORNER=ss fits the model from that corner's block runs and prints its figures;
# make eye draws its PRBS7 eye at 400 Mb/s from that run, into doc/img/model_eye.png.
model: corner-check $(GDS)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 $(AT)

eye: model
	$(PYTHON) -m gleam.eye build/signoff/gleam-link.sim.model/spec/model/$(CORNER) doc/img/model_eye.png

# THE SEQUENCER'S FLOW
# gl_seq through the stock OpenROAD flow on sky130hd, in build/flow; prints its three figures
flow:
	sh flow/run.sh
