# ==============================================================================
# Makefile : build, test and sign off dashpair-cells
# ==============================================================================
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must hold $(PDK))
endif

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM  := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc
KLAYOUT := klayout -zz
PYTHON  := $(or $(PYTHON_EXE),python3)

# nproc obeys OMP_NUM_THREADS, which is 1 here, so the count is taken without it.
CORES   := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# A plain make runs a job a core; -jN on the command line takes precedence.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(CORES)
endif

CELLS   := cells/prims.tcl
PRIMS   := pair_ref pair_min pair_max pair_rows4 pair_rows6 mirror2_ref mirror2_min mirror2_max mirror3_ref mirror3_min mirror3_max mirror3_deg \
           rpair_ref rpair_min rpair_max rtriple_ref rtriple_min rtriple_max rquad_ref rquad_min cpair_ref cpair_min cpair_max
PACKAGE := $(wildcard tcl/dashpair/*.tcl tcl/dashpair/draw/*.tcl)
REFS    := pair_ref pair_rows4 mirror2_ref mirror3_ref rpair_ref rtriple_ref cpair_ref
BENCHES := pair pair_rows4 mirror2 mirror3 rpair rtriple cpair ac dc offset cmloop swing noise cmrr psrr cds

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
.PHONY: all layouts block fdamp-layout netlists benches png lut size fdamp-netlist test tests check-structure check-model check-antenna signoff clean study-wiring area-table yield crossings study-ocm study-footprints

all: layouts netlists benches lut size block

layouts: build/layouts.stamp
netlists: $(PRIMS:%=build/netlist/%.spice)
benches: $(BENCHES:%=build/benches/%.spice)
png: $(REFS:%=build/png/%.png) build/png/fdamp.png

# Magic leaves EXTBlock out of an rppd's GDS, so KLayout adds it.
build/layouts.stamp: $(CELLS) $(PACKAGE) scripts/layout.tcl scripts/extblock.py
	@mkdir -p build
	DASHPAIR_CELLS=$(CELLS) DASHPAIR_BUILD=build $(MAGIC) scripts/layout.tcl > build/layout.log 2>&1 \
		|| { tail -n 20 build/layout.log; exit 1; }
	@for cell in $(PRIMS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done
	$(KLAYOUT) -r scripts/extblock.py -rd gds="$(PRIMS:%=build/gds/%.gds)"
	touch $@

# The amplifier drawn whole from its sizes, with its groups' cells, the
# drawing's record in build/layout for the structure check, and its layout
# report doc/fdamp_layout.md
BLOCK_DRAW = rm -f build/gds/fdamp.gds build/layout/fdamp.tcl; mkdir -p build/layout; \
	DASHPAIR_SIZES=build/sizes/fdamp.tcl DASHPAIR_BUILD=build $(MAGIC) scripts/block.tcl > build/block.log 2>&1 \
		|| { tail -n 20 build/block.log; rm -f build/gds/fdamp.gds; exit 1; }; \
	$(KLAYOUT) -r scripts/extblock.py -rd gds=build/gds/fdamp.gds || { rm -f build/gds/fdamp.gds; exit 1; }; \
	tclsh scripts/layout_report.tcl build/layout/fdamp.tcl doc/fdamp_layout.md || { rm -f build/gds/fdamp.gds; exit 1; }

block: build/gds/fdamp.gds

build/gds/fdamp.gds: build/size.stamp $(PACKAGE) tcl/dashpair/draw/magic.tcl scripts/block.tcl scripts/extblock.py scripts/layout_report.tcl
	@$(BLOCK_DRAW)

# The same from whatever sizes the last run left, for the planted faults
fdamp-layout:
	@$(BLOCK_DRAW)

$(PRIMS:%=build/netlist/%.spice) &: $(CELLS) $(PACKAGE) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $(CELLS) build/netlist

# xschem exits 0 when a symbol is missing, so its netlist is searched for that.
build/benches/%.spice: xschem/tb_%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) -o build/benches -N $*.spice $<
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

build/png/fdamp.png: build/gds/fdamp.gds scripts/png.py
	@mkdir -p build/png
	$(KLAYOUT) -r scripts/png.py -rd gds=$< -rd png=$@ \
		-rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

build/png/%.png: build/layouts.stamp scripts/png.py
	@mkdir -p build/png
	$(KLAYOUT) -r scripts/png.py -rd gds=build/gds/$*.gds -rd png=$@ \
		-rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
LUT_TYPES   := nmos pmos
LUT_LENGTHS := 0.13 0.3 0.5 1 2 4
LUT_FINGERS := 1 2 4
LUT_TABLES  := $(foreach type,$(LUT_TYPES),$(foreach l,$(LUT_LENGTHS),$(foreach w,$(LUT_FINGERS),build/lut/$(type)_l$(l)_w$(w).tsv)))

# One ngspice run a table, in its own folder; every target that needs the
# tables names them, so that each is built by this one rule.
lut: $(LUT_TABLES)

build/lut/%.tsv: sweeps/op_sweep.tcl sweeps/op_sweep.spice tcl/dashpair/lut.tcl
	@mkdir -p build/lut
	tclsh sweeps/op_sweep.tcl $@

# ------------------------------------------------------------------------------
# Amplifier sizing
# ------------------------------------------------------------------------------
SIZE_JOBS ?= $(CORES)
STUDIES   := $(wildcard doc/fdamp_ocm_attempts.md doc/fdamp_footprint_attempts.md)

# The plan, its netlist and doc/fdamp_sizes.md, from the corner runs. The
# plan reads the budget rows of signoff/pending and copies the studies'
# tables, and it moves its files into place only when every line is judged.
size: build/size.stamp

build/size.stamp: fdamp/params.tcl signoff/pending $(STUDIES) $(PACKAGE) scripts/size.tcl $(LUT_TABLES)
	@rm -f $@
	@start=$$(date +%s); tclsh scripts/size.tcl fdamp/params.tcl $(SIZE_JOBS); status=$$?; \
		echo "stage time size: $$(( $$(date +%s) - start )) s"; exit $$status
	@touch $@

# The netlist alone, without the corner runs and the budget, for the faults
# planted on the sizes
fdamp-netlist: $(LUT_TABLES)
	tclsh scripts/size.tcl fdamp/params.tcl 1 netlist

# ------------------------------------------------------------------------------
# Test and sign-off
# ------------------------------------------------------------------------------
test: tests check-structure check-model check-antenna signoff

# Each stage prints its own time for .ci/run.
tests: all
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
		echo "stage time tests: $$(( $$(date +%s) - start )) s"; exit $$status

# Rings, rows and dummies of every primitive and of the amplifier's groups,
# which DRC and LVS do not judge, and the amplifier's placement and twin lanes
check-structure: layouts block
	@mkdir -p build/check
	@start=$$(date +%s); tclsh checks/cells_json.tcl $(CELLS) build/check/cells.json \
		&& tclsh checks/cells_json.tcl -block build/layout/fdamp.tcl build/check/fdamp.json \
		&& $(KLAYOUT) -r checks/structure.py -rd cells=build/check/cells.json \
			-rd gds="$(PRIMS:%=build/gds/%.gds)" -rd block=build/gds/fdamp.gds \
			-rd record=build/check/fdamp.json; status=$$?; \
		echo "stage time check-structure: $$(( $$(date +%s) - start )) s"; exit $$status

# The kit's antenna deck, one GDS at a time in build/antenna/CELL
ANTENNA_GDS := $(PRIMS:%=build/gds/%.gds) build/gds/fdamp.gds

check-antenna: layouts block
	@start=$$(date +%s); $(PYTHON) checks/antenna.py --runs build/antenna $(ANTENNA_GDS); status=$$?; \
		echo "stage time check-antenna: $$(( $$(date +%s) - start )) s"; exit $$status

# The model against ngspice AC, on the netlist of the last good sizing run
check-model: build/size.stamp
	@start=$$(date +%s); tclsh scripts/check_model.tcl build/netlist/fdamp.spice; status=$$?; \
		echo "stage time check-model: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); signoff run signoff/prims.toml; status=$$?; \
		echo "stage time signoff prims: $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
		start=$$(date +%s); signoff run signoff/fdamp.toml; status=$$?; \
		echo "stage time signoff fdamp: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Studies outside CI
# ------------------------------------------------------------------------------
# Each reference cell's bench figure at tt, 1.2 V, as extracted and with the
# wiring of chosen ports set to 1 mOhm, then the block's offset, dc and ac
# figures with the wiring of chosen nets so, into doc/fdamp_wiring_study.md
study-wiring: signoff
	tclsh scripts/wiring_study.tcl pair_ref pair vos_uv S
	tclsh scripts/wiring_study.tcl mirror2_ref mirror2 ratio_err_pct S G D1,D2 S,G,D1,D2
	tclsh scripts/wiring_study.tcl mirror3_ref mirror3 ratio_err_pct S G D2,D3 S,G,D2,D3
	tclsh scripts/wiring_study.tcl rpair_ref rpair ratio_err_pct A1,A2 B1,B2 '*'
	tclsh scripts/wiring_study.tcl pair_rows4 pair_rows4 vos_uv S GA,GB DA,DB S,GA,GB,DA,DB
	tclsh scripts/wiring_study.tcl rtriple_ref rtriple ratio_err_pct A1,A2 B1,B2 C1,C2 '*'
	$(MAKE) build/signoff/fdamp/netlists/fdamp.spice
	tclsh scripts/fdamp_wiring_study.tcl VSS VDD t1 t6 n1a,n1b OUTP,OUTN d7 cms '*'

# The block's extracted netlist from the pex check alone. A full sign-off
# writes it too, and a netlist newer than the layout is kept, so that the
# full run's report in build/signoff/fdamp is not replaced by a partial one.
build/signoff/fdamp/netlists/fdamp.spice: build/gds/fdamp.gds signoff/fdamp.toml
	signoff run signoff/fdamp.toml --only pex

# Area per kOhm and per pF of the passive pairs and triples, for the amplifier's budget
area-table: signoff
	tclsh scripts/area_table.tcl $(CELLS) build/signoff/prims/report.json doc/area_table.md

# The attempts at the output common-mode margin line, each sized and run at
# every corner; make size copies the table into doc/fdamp_sizes.md
study-ocm: $(LUT_TABLES)
	tclsh scripts/ocm_study.tcl fdamp/params.tcl fdamp/ocm_attempts.tcl $(SIZE_JOBS)

# The attempts at the group footprint line, each sized and run at every
# corner; make size copies the tables into doc/fdamp_sizes.md
study-footprints: $(LUT_TABLES)
	tclsh scripts/footprint_study.tcl fdamp/params.tcl fdamp/footprint_attempts.tcl $(SIZE_JOBS)

# Parametric yield of the extracted block over 200 mismatch samples at tt,
# at 1.08 V and at 1.2 V, reported in doc/fdamp_yield.md. signoff empties
# its run folder each time, so each supply runs in its own under build/yield.
YIELD_JOBS ?= $(CORES)

yield: all
	@start=$$(date +%s); samples=200; \
	for vdd in 1.08 1.2; do \
		signoff sim -j $(YIELD_JOBS) --out build/yield/vdd_$$vdd signoff/fdamp.toml yield \
			--samples $$samples --at vdd=$$vdd || exit 1; \
	done; \
	tclsh scripts/yield_report.tcl signoff/fdamp.limits.toml fdamp $$samples doc/fdamp_yield.md \
		build/yield/vdd_1.08 build/yield/vdd_1.2; status=$$?; \
	echo "stage time yield: $$(( $$(date +%s) - start )) s"; exit $$status

# Each block's benches once at the crossing corners: ss -40 C, ff 85 C, and
# passives at bcs against ss devices and at wcs against ff devices, each at
# 1.08 V and 1.2 V, the amplifier extracted. The mismatch benches (cmrr,
# psrr, yield) stay at tt.
CROSSINGS       := ss_cold,ff_hot,ss_hot_bcs,ff_cold_wcs
CROSSING_PRIMS  := pair pair_rows4 mirror2 mirror3 rpair rtriple cpair
CROSSING_FDAMP  := ac dc offset cmloop swing noise cds

crossings: all
	@for bench in $(CROSSING_PRIMS); do \
		signoff sim signoff/crossings/prims.toml $$bench --corner $(CROSSINGS) || exit 1; \
	done
	@for bench in $(CROSSING_FDAMP); do \
		signoff sim signoff/crossings/fdamp.toml $$bench --corner $(CROSSINGS) --samples 0 || exit 1; \
	done
