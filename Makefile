# jetrim flow

JETRIM := build/cmake/jetrim
LAUNCH ?=
JOBS ?= 1
PREFIX := sky130_fd_sc_hd__

# The library's cells, all of which CI builds
LIBRARY_CELLS := clkinv_2 clkinv_8 clkbuf_4 clkdlybuf4s25_1 inv_6 nand2_4
CELLS ?= $(LIBRARY_CELLS)
CORNERS ?= tt_025C_1v80 tt_025C_1v50 tt_025C_1v20 tt_025C_0v90 ss_100C_1v20 tt_150C_1v80 tt_025C_1v20_vpb1v50

# Take CELLS and CORNERS separated by commas or spaces
comma := ,
override CELLS := $(subst $(comma), ,$(CELLS))
override CORNERS := $(subst $(comma), ,$(CORNERS))

# Read the locked corners' names from the corner table
#
# A corner outside it is the user's own. Its name in the kit's form gives
# its conditions, and its refined index lies under build/index instead of
# the committed index/.
LOCKED_CORNERS := $(shell awk '/^\[/ { corner = ($$0 == "[[corner]]") } \
	corner && $$1 == "name" && $$2 == "=" { gsub(/"/, "", $$3); print $$3 }' signoff/jetrim.limits.toml)
ifeq ($(strip $(LOCKED_CORNERS)),)
$(error no [[corner]] name could be read from signoff/jetrim.limits.toml)
endif
index_folder = $(if $(filter $(1),$(LOCKED_CORNERS)),index,build/index)

# The fitted 1.8 V devices
DEVICES ?= nfet_01v8 pfet_01v8_hvt pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt

LIB_DECKS := decks/arc.sp decks/capacitance.sp decks/truth.sp
WAVEFORM_DECKS := decks/waveform.sp
NETLISTS := $(foreach cell,$(LIBRARY_CELLS),build/extracted/$(PREFIX)$(cell).spice)
CORNER_LIBS := $(foreach corner,$(CORNERS),build/lib/jetrim_$(corner).lib)
FIT_DECKS := decks/fit_sweep.sp
FIT_OUTPUTS := $(foreach corner,$(CORNERS),$(foreach device,$(DEVICES),build/fit/$(corner)/$(device).csv))

.PHONY: all binary packages extract libs closure fit plots map check unit cases signoff bench-user-corner clean
.SECONDEXPANSION:

all: libs fit

# Install the Debian packages of .ci/packages first when one is missing
PACKAGES_READY := $(shell .ci/install_packages --check >/dev/null 2>&1 && echo yes)

packages:
	.ci/install_packages

# List the source files
#
# build/sources is rewritten only when a file comes or goes, so that a
# removed source also rebuilds the binary. The new list takes the shell's
# process number, so that two makes started together do not mix their lists.
SOURCE_LIST := build/sources
$(shell mkdir -p build && find src -type f | LC_ALL=C sort >$(SOURCE_LIST).$$$$ && \
	{ cmp -s $(SOURCE_LIST).$$$$ $(SOURCE_LIST) || mv $(SOURCE_LIST).$$$$ $(SOURCE_LIST); }; rm -f $(SOURCE_LIST).$$$$)
SOURCES := $(shell cat $(SOURCE_LIST))

# Build the binary when a source changes
#
# cmake leaves the binary alone when no object changed, so the recipe
# touches it to stay newer than its sources.
binary: $(JETRIM)

$(JETRIM): CMakeLists.txt $(SOURCE_LIST) $(SOURCES) | $(if $(PACKAGES_READY),,packages)
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build build/cmake --target jetrim -j 2
	touch $@

# Extract the library's cells with coupling capacitance
extract: $(NETLISTS)
$(NETLISTS) &: signoff/jetrim.toml signoff/jetrim.limits.toml
	signoff extract signoff/jetrim.toml $(addprefix $(PREFIX),$(LIBRARY_CELLS))

# Measure one corner's driver waveform
#
# Its rows are the slews of every index at the corner, committed or under
# build/index, so a new index remakes the waveform and with it every cell of
# the corner.
build/waveform/%.txt: $(JETRIM) $(WAVEFORM_DECKS) build/extracted/$(PREFIX)clkinv_2.spice \
		$$(wildcard $$(call index_folder,$$*)/*/$$*.idx)
	$(LAUNCH) $(JETRIM) waveform --corner $* --out $@

# Characterise one cell at one corner
#
# The target is the cell's report, which jetrim lib writes last and only when
# the run succeeds. A cell left out of the library has a report and no .lib.
# Recipes that run ngspice go through $(LAUNCH), so that a cluster launcher
# can spread them while make keeps the order.
build/lib/%.json: $(JETRIM) $(LIB_DECKS) build/extracted/$$(*F).spice \
		$$(wildcard $$(call index_folder,$$(*D))/$$(*F)/$$(*D).idx) build/waveform/$$(*D).txt
	$(LAUNCH) $(JETRIM) lib --cells $(*F) --corner $(*D) --waveform build/waveform/$(*D).txt --jobs $(JOBS)

# Merge one corner's written cells into its library
#
# The wildcard is expanded after the reports are built, so it finds the .lib
# of every cell that was not left out.
build/lib/jetrim_%.lib: $(JETRIM) $$(foreach cell,$$(CELLS),build/lib/$$*/$$(PREFIX)$$(cell).json)
	$(JETRIM) merge $(wildcard $(patsubst %.json,%.lib,$(filter %.json,$^))) -o $@

libs: $(CORNER_LIBS)

# Fit one device at one corner
#
# The folder of a corner holds each device's constants, its points and, when
# the device is written, its playback subcircuit. A device left out still
# has its row with the measured error.
build/fit/%.csv: $(JETRIM) $(FIT_DECKS)
	$(LAUNCH) $(JETRIM) fit --device $(*F) --corner $(*D) --out build/fit/$(*D)

fit: $(FIT_OUTPUTS)

# Draw each fit's points, model and held-out error, and each cell's delay
# and transition against load at each corner, with gnuplot. At the corners of
# PLOT_SHIPPED that are built, the kit's own tables stand beside.
PLOT_SHIPPED ?= tt_025C_1v80
plots: $(FIT_OUTPUTS) $(CORNER_LIBS)
	plots/fit.sh build/fit build/plots
	plots/liberty.sh $(JETRIM) build/lib build/plots "$(CORNERS)" "$(CELLS)" "$(filter $(PLOT_SHIPPED),$(CORNERS))"

# Check that no output of a corner's library passes max_transition inside its limits
closure: $(CORNER_LIBS)
	$(JETRIM) closure $(CORNER_LIBS)

# Map the comparator onto each corner's library and prove it equal to its RTL
map: $(CORNER_LIBS)
	@for corner in $(CORNERS); do \
		yosys/map.sh build/lib/jetrim_$$corner.lib build/map/$$corner || exit 1; \
	done

# Build the unit tests too, then run them
unit: binary
	cmake --build build/cmake -j 2
	ctest --test-dir build/cmake -LE library --output-on-failure

# Run the cases that read each corner's built library and fits
cases: $(CORNER_LIBS) $(FIT_OUTPUTS)
	cmake --build build/cmake -j 2
	ctest --test-dir build/cmake -L library --output-on-failure

# Run both signoff configurations whole
signoff: libs fit
	signoff run signoff/jetrim.toml
	signoff run signoff/benches.toml

# Run every stage and report how long each took, for the CI budget
check: binary extract
	@for stage in unit libs closure fit cases map signoff; do \
		start=$$(date +%s); \
		$(MAKE) $$stage || exit 1; \
		echo "== stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

# Time the six cells at a corner of the user's own, 1.65 V and 85 C, from
# scratch in a copy of the project, a benchmark and not a test
bench-user-corner: binary extract
	tests/bench/user_corner.sh $(JETRIM)

clean:
	rm -rf build
