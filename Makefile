# Thin wrappers around cmake, the forecastlib command and signoff.
KIT     ?= ihp-sg13g2
CORNER  ?= tt
CELLS   ?= sg13g2_dfrbpq_1,sg13g2_dlhrq_1
# the cells CI characterises afresh; any others are judged from their committed libraries
SAMPLE  ?= sg13g2_dfrbpq_1,sg13g2_dlhrq_1
JOBS    ?= $(shell nproc)
BUILD   ?= build
PACKAGES = cmake g++ make ccache patch libgtest-dev libgmock-dev libeigen3-dev libcli11-dev \
           nlohmann-json3-dev libtomlplusplus-dev libssl-dev

comma := ,
BUILT     = $(BUILD)/lib/fresh/$(CORNER)
COMMITTED = $(filter-out $(subst $(comma), ,$(SAMPLE)),$(subst $(comma), ,$(CELLS)))
LIBS      = $(foreach cell,$(subst $(comma), ,$(SAMPLE)),--lib $(BUILT)/$(cell).lib) \
            $(foreach cell,$(COMMITTED),--lib lib/fresh/$(CORNER)/$(cell).lib)

export PDK_ROOT ?= /opt/pdk
# signoff's fault runs rebuild a patched copy of the project in BUILD/fault; ccache keyed on
# paths relative to the copy's root, kept outside the project so that every copy shares it, lets
# them recompile only the patched file once `check` has built BUILD/fault here
export CCACHE_BASEDIR = $(CURDIR)
export CCACHE_DIR ?= /tmp/forecastlib-ccache
CMAKE_FLAGS = -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache

.PHONY: deps build test char check offgrid powercheck signoff bench fault-build fault-test fault-powercheck clean

deps:
	apt-get update
	apt-get install -y --no-install-recommends $(PACKAGES)

build:
	cmake -S . -B $(BUILD) $(CMAKE_FLAGS)
	cmake --build $(BUILD) -j $(JOBS)

# the main job: characterise the first cells into lib/
char: build
	$(BUILD)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(CELLS) --out lib/fresh/$(CORNER) --jobs $(JOBS)

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# what CI runs after the tests: the sample characterised afresh, the project's own checks, signoff
check: build
	$(BUILD)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --out $(BUILT) --jobs $(JOBS)
	$(MAKE) offgrid powercheck
	$(MAKE) fault-build
	$(MAKE) signoff

offgrid:
	$(BUILD)/forecastlib offgrid --kit $(KIT) --corner $(CORNER) --cells $(CELLS) $(LIBS) --jobs $(JOBS)

powercheck:
	$(BUILD)/forecastlib powercheck --kit $(KIT) --corner $(CORNER) --cells $(CELLS) $(LIBS)

# the kit error report is printed whatever signoff's verdict, and judges nothing
signoff:
	signoff run signoff/fresh.toml; status=$$?; \
	$(BUILD)/forecastlib kiterrors build/signoff/fresh/models/reference.tt.csv || status=1; \
	exit $$status

# seconds per run with alterparam and with a new circuit per point, beside the last run's counts
bench: build
	$(BUILD)/forecastlib bench --kit $(KIT) --corner $(CORNER) --cells $(CELLS) \
	  --char-report $(BUILD)/reports/char-$(CORNER).json

# signoff's fault runs: a second build tree, because a copied tree's CMake files still name the
# original folder, then the unit tests that FILTER selects
fault-build:
	rm -rf $(BUILD)/fault
	cmake -S . -B $(BUILD)/fault $(CMAKE_FLAGS)
	cmake --build $(BUILD)/fault -j $(JOBS)

fault-test: fault-build
	$(BUILD)/fault/unit_tests --gtest_filter='$(FILTER)'

# the sample's library rewritten by the fault tree from the result cache of `check`, then its power check
fault-powercheck: fault-build
	$(BUILD)/fault/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --out $(BUILD)/fault/lib \
	  --jobs $(JOBS) --report $(BUILD)/fault/char.json
	$(BUILD)/fault/forecastlib powercheck --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --lib $(BUILD)/fault/lib \
	  --report $(BUILD)/fault/powercheck.json

clean:
	rm -rf $(BUILD)
