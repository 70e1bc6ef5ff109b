# jetrim flow

JETRIM := build/cmake/jetrim
LAUNCH ?=
JOBS ?= 1
PREFIX := sky130_fd_sc_hd__

# The library's cells, and the slice that CI builds
LIBRARY_CELLS := clkinv_2 clkinv_8 clkbuf_4 clkdlybuf4s25_1 inv_6 nand2_4
CELLS ?= clkinv_2 clkinv_8
CORNERS ?= tt_025C_1v80 tt_025C_1v20

DECKS := $(wildcard decks/*.sp)
NETLISTS := $(foreach cell,$(LIBRARY_CELLS),build/extracted/$(PREFIX)$(cell).spice)
CORNER_LIBS := $(foreach corner,$(CORNERS),build/lib/jetrim_$(corner).lib)

.PHONY: all binary extract libs check unit signoff clean
.SECONDEXPANSION:

all: libs

# Build the binary; cmake leaves it untouched when nothing changed
binary:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build build/cmake -j 2

$(JETRIM): binary ;

# Extract the library's cells with coupling capacitance
extract: $(NETLISTS)
$(NETLISTS) &: signoff/jetrim.toml signoff/jetrim.limits.toml
	signoff extract signoff/jetrim.toml $(addprefix $(PREFIX),$(LIBRARY_CELLS))

# Characterise one cell at one corner
#
# The target is the cell's report, which jetrim lib writes last and only when
# the run succeeds. A cell left out of the library has a report and no .lib.
# Recipes that run ngspice go through $(LAUNCH), so that a cluster launcher
# can spread them while make keeps the order.
build/lib/%.json: $(JETRIM) $(DECKS) build/extracted/$$(*F).spice $$(wildcard index/$$(*F)/$$(*D).idx)
	$(LAUNCH) $(JETRIM) lib --cells $(*F) --corner $(*D) --jobs $(JOBS)

# Merge one corner's written cells into its library
#
# The wildcard is expanded after the reports are built, so it finds the .lib
# of every cell that was not left out.
build/lib/jetrim_%.lib: $(JETRIM) $$(foreach cell,$$(CELLS),build/lib/$$*/$$(PREFIX)$$(cell).json)
	$(JETRIM) merge $(wildcard $(patsubst %.json,%.lib,$(filter %.json,$^))) -o $@

libs: $(CORNER_LIBS)

unit: binary
	ctest --test-dir build/cmake --output-on-failure

# Run both signoff configurations whole
signoff: libs
	signoff run signoff/jetrim.toml
	signoff run signoff/benches.toml

check: binary extract
	$(MAKE) unit
	$(MAKE) libs
	$(MAKE) signoff

clean:
	rm -rf build
