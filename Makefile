PYTHON ?= python3
VENV := .venv
CARTS := $(VENV)/bin/python -m carts.cli
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
SIZED := carts_rzt carts_nested carts_composite carts_rptc carts_rntc
DESIGNS := $(SIZED) carts_rsil carts_rhigh
LVS_CELLS := $(DESIGNS) cgm_bias
LAYOUTS := $(DESIGNS) cgm_bias
CHECKS := guard_ring lu_b wide_metal_spacing
CONFIG := signoff/cgm_bias.toml
CONFIGS := $(CONFIG) signoff/carts_var.toml signoff/cgm_bias_trim.toml
VARIANTS := carts_rptc carts_rntc

# The nested example keeps the search mode and unit width that it was sized with, and the composite takes the
# fits of rsil and rhigh that the sizer makes for it. rsil and rhigh designs are written by hand, since the sizer
# offers the composite for both types.
SIZE_carts_rzt := --fit build/characterise/rppd_typ.json
SIZE_carts_nested := --fit build/characterise/rppd_typ.json --mode free --w 0.5
SIZE_carts_rptc := --fit build/characterise/rppd_typ.json
SIZE_carts_rntc := --fit build/characterise/rppd_typ.json

.PHONY: views venv characterise size build schematic layout lef extract model typical picture signoff test test-unit lvs-klayout check-layout refresh-views lock pending examples corner-tc tc-chart clean

views: venv characterise size build schematic layout lef extract model typical

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

characterise: venv
	$(CARTS) characterise rppd --corner typ

# size each design again from its target, beside the pinned file that the build reads
size: venv
	$(foreach design,$(SIZED),$(CARTS) size --like designs/$(design).toml $(SIZE_$(design)) \
		--out build/designs/$(design).toml &&) true

# One design sized again from its target into its pinned file and built alone, for a fault of the sizer, since
# make views builds every cell from its pinned file and never reaches a changed sizer.
resize-%: venv
	$(CARTS) size --like designs/$*.toml $(SIZE_$*) --out designs/$*.toml
	$(CARTS) build designs/$*.toml

build: venv
	@for design in $(DESIGNS); do \
		$(CARTS) build designs/$$design.toml || exit 1; \
	done

schematic: venv
	$(VENV)/bin/python -m blocks.cgm_bias.schematic build/spice/cgm_bias.spice build/spice/cgm_bias.cdl build/spice/carts_rzt.cdl
	$(VENV)/bin/python -m blocks.cgm_bias.schematic --block cgm_bias_trim build/spice/cgm_bias_trim.spice \
		build/spice/cgm_bias_trim.cdl build/spice/carts_rzt.cdl

layout: venv
	$(VENV)/bin/python -m carts.layout blocks/cgm_bias/layout.py build/gds/cgm_bias.gds build/layout/carts_rzt.json

# the LEF abstracts of the built layouts
lef: venv
	$(foreach design,$(DESIGNS),$(VENV)/bin/python -m carts.lef build/gds/$(design).gds $(design) build/lef/$(design).lef &&) true
	$(VENV)/bin/python -m carts.lef build/gds/cgm_bias.gds cgm_bias build/lef/cgm_bias.lef --input IN --output OUT

# the netlist that sign-off simulates, with the wiring's resistance and capacitance
extract: venv
	$(RUN) signoff extract $(CONFIG) carts_rzt cgm_bias
	$(RUN) signoff extract signoff/carts_var.toml $(VARIANTS)

# the resistor's Verilog-A model, fitted to its extracted netlist, and OpenVAF's build of it
model: venv
	$(VENV)/bin/python -m carts.vamodel $(CONFIG) build/extracted/carts_rzt.spice carts_rzt build/va/carts_rzt.va
	openvaf build/va/carts_rzt.va -o build/va/carts_rzt.osdi
	$(foreach cell,$(VARIANTS),$(VENV)/bin/python -m carts.vamodel signoff/carts_var.toml build/extracted/$(cell).spice \
		$(cell) build/va/$(cell).va && openvaf build/va/$(cell).va -o build/va/$(cell).osdi &&) true

# typical gm of the mc bench on that netlist, since the mc row compares each sample with it
typical: venv
	$(VENV)/bin/python -m blocks.cgm_bias.bench typical build/typical.inc build/extracted/cgm_bias.spice

# picture of the built block for its datasheet, drawn outside CI
picture:
	klayout -zz -r scripts/layout_picture.py -rd gds=build/gds/cgm_bias.gds \
		-rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd png=doc/cgm_bias_layout.png -rd width=1400 -rd height=1100

signoff: venv
	$(foreach config,$(CONFIGS),$(RUN) signoff run $(config) &&) true

test-unit: venv
	$(VENV)/bin/python -m pytest -q

# A run that gives no result fails here. A mismatch is left in the cell's result to make pending, which fails
# once the cell's row is gone, so that a cell still pending does not stop make test. The old result is removed
# first, because a crash also exits with status 1 and must not leave an earlier match standing.
lvs-klayout: venv
	@for cell in $(LVS_CELLS); do \
		rm -f build/checks/lvs_klayout_$$cell.json; \
		$(VENV)/bin/python -m carts.lvs_klayout build/gds/$$cell.gds build/spice/$$cell.cdl $$cell \
			|| [ $$? -eq 1 -a -f build/checks/lvs_klayout_$$cell.json ] || exit 2; \
	done

# The checks read the built layouts only and never rebuild one, because a fault's build step damages a built
# GDS and then runs this target. Each layout is named, so that a missing GDS fails. Every check runs before
# the target fails, so that one violation does not hide another.
check-layout: venv
	@status=0; \
	for check in $(CHECKS); do \
		$(VENV)/bin/python -m carts.checks.$$check $(LAYOUTS:%=build/gds/%.gds) --out build/checks/$$check.json || status=1; \
	done; \
	exit $$status

# the example cells that make views does not extract
examples: venv
	$(RUN) signoff extract signoff/carts_var.toml $(filter-out carts_rzt $(VARIANTS),$(DESIGNS))

# value and TC of each design at the res corners for the manual, with the others as make views extracted them
corner-tc: examples
	$(VENV)/bin/python -m scripts.corner_tc $(DESIGNS)

# R(T) / R(27 C) of each design at the res corners, drawn for the manual from the same netlists
tc-chart: examples
	$(VENV)/bin/python -m scripts.tc_chart --out doc/tc_chart.png $(DESIGNS)

pending: venv
	@echo "pending rows (signoff/pending)"
	@cat signoff/pending
	$(VENV)/bin/python -m blocks.pending signoff/pending

# views, unit tests, own checks and a whole sign-off run of each configuration, each timed
test:
	@total=$$(date +%s); \
	for stage in views lvs-klayout check-layout test-unit signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage; status=$$?; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s, exit $$status"; \
		if [ $$status -ne 0 ]; then $(MAKE) --no-print-directory pending; exit $$status; fi; \
	done; \
	$(MAKE) --no-print-directory pending; status=$$?; \
	echo "make test: $$(( $$(date +%s) - total )) s"; \
	exit $$status

refresh-views:
	@for design in $(DESIGNS); do \
		cp build/spice/$$design.spice cells/$$design.spice; \
		cp build/xschem/$$design.sym cells/$$design.sym; \
	done
	@for design in $(SIZED); do \
		cp build/designs/$$design.toml designs/$$design.toml; \
	done
	cp build/spice/cgm_bias.spice cells/cgm_bias.spice
	cp build/spice/cgm_bias_trim.spice cells/cgm_bias_trim.spice
	cp build/typical.inc blocks/cgm_bias/cgm_bias.typical.inc
	mkdir -p model lef
	cp build/va/carts_rzt.va model/carts_rzt.va
	cp $(VARIANTS:%=build/va/%.va) model/
	cp $(DESIGNS:%=build/lef/%.lef) build/lef/cgm_bias.lef lef/

# copy of the locked specification, never edited here
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
