KIT ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
# the Python that has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python
LAYOUT = build/gds/meaqf_int2.gds
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists kit test trim signoff deps cells review qtemp crossings clean layout rules

all: netlists

kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; point it at the folder that holds $(KIT)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(KIT)" || { echo "error: kit $(KIT) not found under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: kit $(KIT) has no xschemrc at $(XSCHEMRC)" >&2; exit 1; }

netlists: kit $(NETLISTS) build/netlists/meaqf_biquad.spice build/lvs/meaqf_int2.spice

# xschem exits 0 on a missing symbol, so the log is checked too
build/netlists/%.spice: cells/%.sch cells/%.sym $(wildcard cells/*.sym) | build/netlists
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlists --tcl 'set top_is_subckt 1; set undo_type memory' $< > build/netlists/$*.xschem.txt 2>&1
	@! grep -qi "error\|not found\|missing" build/netlists/$*.xschem.txt || { cat build/netlists/$*.xschem.txt >&2; rm -f $@; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

# int2 is netlisted top level only (xschem netlist -nohier), since its children
# come from their own netlists
build/netlists/meaqf_int2.spice: cells/meaqf_int2.sch cells/meaqf_int2.sym $(wildcard cells/*.sym) | build/netlists
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -s -q -x -o build/netlists --tcl 'set top_is_subckt 1; set undo_type memory' --command 'xschem netlist -nohier' $< > build/netlists/meaqf_int2.xschem.txt 2>&1
	@! grep -qi "error\|not found\|missing" build/netlists/meaqf_int2.xschem.txt || { cat build/netlists/meaqf_int2.xschem.txt >&2; rm -f $@; exit 1; }
	@grep -q "^\.subckt meaqf_int2 " $@ || { echo "error: $@ has no .subckt meaqf_int2" >&2; exit 1; }
	@test "$$(grep -c '^\.subckt' $@)" = 1 || { echo "error: $@ holds more than .subckt meaqf_int2" >&2; rm -f $@; exit 1; }

build/netlists/meaqf_biquad.spice: spice/meaqf_biquad.spice | build/netlists
	cp $< $@

# LVS of the drawn second integrator reads it with its three cells in one file
build/lvs/meaqf_int2.spice: build/netlists/meaqf_int2.spice build/netlists/meaqf_ota.spice \
		build/netlists/meaqf_cmfb.spice build/netlists/meaqf_ccarray.spice
	mkdir -p $(@D)
	cat $^ > $@

build/netlists:
	mkdir -p $@

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps netlists layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules

# the drawn second integrator. Magic exits 0 after a script error, so its log is read and the GDS must exist.
# Magic writes rppd without EXTBlock, which extblock.py adds.
layout: kit $(LAYOUT)

$(LAYOUT): layout/meaqf_int2.tcl layout/extblock.py
	@rm -f $@
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/meaqf_int2.tcl < /dev/null > magic.log 2>&1
	@! grep -qi "error" $(@D)/magic.log || { grep -i -B2 "error" $(@D)/magic.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# LU.b and the wide-line spaces, measured by the project's own script
rules: $(LAYOUT)
	$(PYTHON_EXE) -m meaqf.layout_rules $(LAYOUT) --cell meaqf_int2 > build/gds/rules.txt || { cat build/gds/rules.txt; exit 1; }
	cat build/gds/rules.txt

doc/layout.png: $(LAYOUT) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) $@ --pdk-root $(PDK_ROOT)

trim: deps netlists
	$(PYTHON) -m meaqf.trim_plot --corner tt --out build/response_tt.png

# the two arrays are typed out by gen_arrays.py, the other schematics are edited by hand
cells:
	$(PYTHON) cells/gen_arrays.py

# runs for the design review, recorded under runs/. Every signoff sim of the filter simulates the drawn meaqf_int2,
# so these targets need its GDS as well as the netlists.
review: deps netlists layout
	$(PYTHON) -m meaqf.review sweep runs/code_sweep_tt.txt
	$(PYTHON) -m meaqf.review reversed_cmfb runs/reversed_cmfb_tt.txt
	: > runs/review_benches.txt
	for run in ota_cc_phase:tt ota_cc_phase:ss_cold ota_cc_phase:ff_hot ota_noise:tt ota_port:tt capbank_off:ff_hot \
	    capbank_range:tt ccarray_c:tt cm_step:tt cm_step:ss_cold headroom:tt headroom:ss_cold headroom:ss_hot \
	    headroom:ff_hot headroom:ff_cold; do \
	    signoff sim signoff/meaqf.toml $${run%%:*} --corner $${run##*:} --out build/review/$${run%%:*}_$${run##*:} \
	        > build/review/sim.txt || exit 1; \
	    head -1 build/review/sim.txt >> runs/review_benches.txt; \
	done

# runs outside CI through review/meaqf_review.toml, three at a time. A failed run is written into the record,
# and the target then fails.
qtemp: deps netlists layout
	$(PYTHON) -m meaqf.review_runs qtemp runs/q_temperature.md --build build/qtemp; status=$$?; \
	$(MAKE) --no-print-directory doc/q_temperature.png || exit 1; exit $$status

doc/q_temperature.png: runs/q_temperature.md meaqf/qtemp_plot.py
	$(PYTHON) -m meaqf.qtemp_plot runs/q_temperature.md $@

crossings: deps netlists layout
	$(PYTHON) -m meaqf.review_runs crossings runs/crossings.md --build build/crossings

signoff: netlists layout
	signoff run signoff/meaqf_int2.toml
	signoff run signoff/meaqf.toml

clean:
	rm -rf build
