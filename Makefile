# veestepsizer build

# Tools
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON = $(or $(PYTHON_EXE),python3)
SIGNOFF = signoff

# Cells
LEAF = unit_pair unit_pair_130 unit_res tail_switch tap_pullup \
	bias_switch bias_feed bias_capacitor bias_pmos bias_pullup bias_trickle bias_header bias_rhigh
LEAF_GDS = $(LEAF:%=build/gds/%.gds)
LEAF_NETLISTS = $(LEAF:%=build/extracted/%.spice)

# Sections
# Each section cell is tiled from the leaf cells by the size command's
# counts, one per type of the sizes file.
SECTIONS = section_6db section_3db
SECTION_GDS = $(SECTIONS:%=build/gds/%.gds)
SECTION_NETLISTS = $(SECTIONS:%=build/extracted/%.spice)
SECTION_PICTURES = $(SECTIONS:%=build/%.png)

# Tables
# One table stands for the whole sweep, which writes all of them at once.
TABLES = build/gmid/sg13_lv_nmos_tt_27.table
WORKERS ?= 4

# Sizes
# One sizes file stands for the size command's outputs, the section and
# bias schematics in build/cells and doc/sizing_report.md among them.
SIZES = build/sizes/ifvga.tcl

.PHONY: all leaf sections bias pictures extract test signoff pending lock explore histogram tables study size bench clean

all: signoff

# Draw the leaf cells
# A variant such as unit_pair_130 has no script of its own, so each GDS
# depends on every leaf script and build.tcl finds the one that draws it.
# Magic writes rppd and rhigh without the EXTBlock layer that the kit's deck
# needs, and rhigh without its nSD, so unit_res and bias_rhigh get them added
# after Magic has written the GDS.
leaf: $(LEAF_GDS)

build/gds/%.gds: $(wildcard layout/leaf/*.tcl)
	@mkdir -p build/gds build/log
	@rm -f $@
	LEAF_CELL=$* $(MAGIC) layout/leaf/build.tcl > build/log/$*.magic.log 2>&1 \
		|| { cat build/log/$*.magic.log; exit 1; }
	@grep "^leaf:" build/log/$*.magic.log
	$(if $(filter unit_res bias_rhigh,$*),$(PYTHON) layout/leaf/extblock.py $@)

build/gds/unit_res.gds build/gds/bias_rhigh.gds: layout/leaf/extblock.py cells/unit_res.spice cells/bias_rhigh.spice

# Tile the section cells
sections: $(SECTION_GDS)

build/gds/section_%.gds: layout/section.tcl layout/plan.tcl layout/paint.tcl layout/leaf/unit_pair.tcl layout/leaf/draw.tcl \
		$(SIZES) $(LEAF_GDS)
	@mkdir -p build/gds build/log
	@rm -f $@
	SECTION_CELL=section_$* SECTION_SIZES=$(SIZES) $(MAGIC) layout/section.tcl \
		> build/log/section_$*.magic.log 2>&1 || { cat build/log/section_$*.magic.log; exit 1; }
	@grep "^section:" build/log/section_$*.magic.log

# Tile the bias cell
# The size command writes the bias sizes beside the chain's.
BIAS_SIZES = build/sizes/ifvga_bias.tcl

bias: build/gds/bias.gds

$(BIAS_SIZES): $(SIZES)
	@test -f $@ || { echo "$@ is missing; run bin/veestepsizer size"; exit 1; }

build/gds/bias.gds: layout/bias.tcl layout/bias_plan.tcl layout/plan.tcl layout/paint.tcl \
		layout/leaf/unit_pair.tcl layout/leaf/draw.tcl $(BIAS_SIZES) $(LEAF_GDS)
	@mkdir -p build/gds build/log
	@rm -f $@
	BIAS_SIZES=$(BIAS_SIZES) $(MAGIC) layout/bias.tcl > build/log/bias.magic.log 2>&1 \
		|| { cat build/log/bias.magic.log; exit 1; }
	@grep "^bias:" build/log/bias.magic.log

# Render the section and bias cells
pictures: $(SECTION_PICTURES) build/bias.png

build/%.png: build/gds/%.gds layout/render.py
	$(PYTHON) layout/render.py $< $@

# Extract the leaf, section and bias netlists that the tests simulate
extract: $(LEAF_NETLISTS) $(SECTION_NETLISTS) build/extracted/bias.spice

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract signoff/ifvga.toml $*

# Size the chain and the bias and write their schematics
size: $(SIZES)

$(SIZES): specs/ifvga.tcl sizes/ifvga.tcl signoff/ifvga.limits.toml $(wildcard sizer/*.tcl) layout/plan.tcl layout/bias_plan.tcl \
		$(wildcard cells/*.spice) $(TABLES)
	bin/veestepsizer size specs/ifvga.tcl -workers $(WORKERS)

# Run the project's tests
test: extract $(TABLES) $(SIZES)
	tclsh tests/run.tcl

# Sign off what was built
# signoff holds the committed section and bias schematics equal to the ones
# that the size command has just written.
signoff: leaf $(SIZES) sections bias pictures
	$(SIGNOFF) run signoff/ifvga.toml
	@$(MAKE) --no-print-directory pending

# Print the open items
pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# Refresh the locked limits from the shared lock
lock:
	cp ../shared/lock/signoff/ifvga.limits.toml signoff/ifvga.limits.toml
	$(SIGNOFF) lock

# Run the unit size exploration
explore:
	tclsh benches/explore/run.tcl

# Sweep the gm/ID tables
tables:
	bin/veestepsizer tables -workers $(WORKERS)

$(TABLES): benches/gmid/sweep.sp sizer/gmid.tcl layout/leaf/unit_pair.tcl layout/leaf/tail_switch.tcl
	bin/veestepsizer tables -workers $(WORKERS)

# Run the structure study
# It writes sizes/ifvga.tcl and doc/structure_study.md.
study: $(TABLES)
	bin/veestepsizer structure

# Time the sweeps and the sizing
# It writes sizes/speed.tcl.
bench:
	bin/veestepsizer bench -workers $(WORKERS)

# Plot the unit_pair samples that `make test` kept
histogram:
	tclsh benches/leaf/histogram.tcl build/tests/unit_pair/samples/samples.csv doc/unit_pair_match.png

clean:
	rm -rf build
