# Thin wrappers around cmake, the forecastlib command and signoff.
KIT     ?= ihp-sg13g2
CORNER  ?= tt
CELLS   ?= sg13g2_dfrbpq_1,sg13g2_dlhrq_1,sg13g2_dfrbp_2,sg13g2_dllrq_1,sg13g2_sdfbbp_1,sg13g2_slgcp_1
# the cells with aged libraries
AGED_CELLS ?= $(CELLS)
# the cells CI characterises afresh; the others are judged from their committed libraries
SAMPLE  ?= sg13g2_dlhrq_1
JOBS    ?= $(shell nproc)
BUILD   ?= build
# the arc whose waveforms the ecsm_swapped fault swaps: the sample's first delay arc
ECSM_FAULT_ARC ?= sg13g2_dlhrq_1:GATE->Q
# signoff's fault runs build a patched copy here, beside BUILD so that the compiler sees the same
# relative paths and ccache serves it what BUILD compiled
FAULT   ?= $(BUILD)-fault
PACKAGES = cmake g++ make ccache patch libgtest-dev libgmock-dev libeigen3-dev libcli11-dev \
           nlohmann-json3-dev libtomlplusplus-dev libssl-dev

# the mission profile and defect ensemble of the aged libraries
PROFILE  ?= tests/cases/idle_then_burst.prof
ENSEMBLE ?= tests/cases/ens_nbti.csv

comma := ,
AGED_CORNER = $(CORNER)_aged
DVTH        = $(BUILD)/aged/dvth.json
AGED_NETS   = $(BUILD)/aged/$(AGED_CORNER)
# char writes full libraries with ECSM groups into build/lib; subset --nldm makes their NLDM views
AGED_BUILT  = $(BUILD)/lib/aged/$(AGED_CORNER)
AGED_NLDM   = $(BUILD)/lib/nldm/aged/$(AGED_CORNER)
BUILT       = $(BUILD)/lib/fresh/$(CORNER)
BUILT_NLDM  = $(BUILD)/lib/nldm/fresh/$(CORNER)
ECSM_SAMPLE = sg13g2_dfrbpq_1
COMMITTED = $(filter-out $(subst $(comma), ,$(SAMPLE)),$(subst $(comma), ,$(CELLS)))
LIBS      = $(foreach cell,$(subst $(comma), ,$(SAMPLE)),--lib $(BUILT)/$(cell).lib) \
            $(foreach cell,$(COMMITTED),--lib lib/fresh/$(CORNER)/$(cell).lib)
AGED_COMMITTED = $(filter-out $(subst $(comma), ,$(SAMPLE)),$(subst $(comma), ,$(AGED_CELLS)))
AGED_LIBS = $(foreach cell,$(subst $(comma), ,$(SAMPLE)),--lib $(AGED_BUILT)/$(cell).lib) \
            $(foreach cell,$(AGED_COMMITTED),--lib lib/aged/$(AGED_CORNER)/$(cell).lib)

# a step of `check` with its wall time, which CI prints: $(call timed,NAME,COMMAND)
timed = start=$$(date +%s); $(2); status=$$?; echo "== step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

# NLDM views: $(call views,CELLS,FROM,TO)
views = mkdir -p $(3) && $(foreach cell,$(subst $(comma), ,$(1)),\
        $(BUILD)/forecastlib subset --cells $(cell) --nldm $(2)/$(cell).lib --out $(3)/$(cell).lib &&) true

export PDK_ROOT ?= /opt/pdk
# ccache keyed on paths relative to the project's root, with its store outside the project so that
# every copy of it shares the store, lets a fault run recompile only the patched file
export CCACHE_BASEDIR = $(CURDIR)
export CCACHE_DIR ?= /tmp/forecastlib-ccache
# ccache hashes the locale variables, and signoff's Python runs its fault commands with LC_CTYPE set
# where CI's own build has none, which made every fault build miss; the same values for all keep
# those builds in one cache
export LANG := C.UTF-8
export LC_ALL := C.UTF-8
export LC_CTYPE := C.UTF-8
export LC_MESSAGES := C.UTF-8
CMAKE_FLAGS = -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache

.PHONY: deps build test char age char-aged check offgrid offgrid-aged windows powercheck playback playback-aged signoff bench fault-configure fault-build fault-test fault-powercheck fault-playback clean

deps:
	apt-get update
	apt-get install -y --no-install-recommends $(PACKAGES)

build:
	cmake -S . -B $(BUILD) $(CMAKE_FLAGS)
	cmake --build $(BUILD) -j $(JOBS)

# the main job: characterise the first cells with ECSM into build/lib, write their NLDM views into
# lib/, and keep one full library as the ECSM sample
char: build
	$(BUILD)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(CELLS) --out $(BUILT) --jobs $(JOBS)
	$(call views,$(CELLS),$(BUILT),lib/fresh/$(CORNER))
	mkdir -p lib/ecsm/$(CORNER)
	$(BUILD)/forecastlib subset --cells $(ECSM_SAMPLE) $(BUILT)/$(ECSM_SAMPLE).lib --out lib/ecsm/$(CORNER)/$(ECSM_SAMPLE).lib

# shifts of every transistor of the profile's cells, and their fixed-source netlists
age: build
	$(BUILD)/forecastlib age --ensemble $(ENSEMBLE) --profile $(PROFILE) --out $(DVTH) --jobs $(JOBS)
	$(BUILD)/forecastlib netlists --dvth $(DVTH) --out $(AGED_NETS)

# the cells aged by those shifts into build/lib, and their NLDM views into lib/
char-aged: age
	$(BUILD)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(AGED_CELLS) --dvth $(DVTH) \
	  --out $(AGED_BUILT) --jobs $(JOBS)
	$(call views,$(AGED_CELLS),$(AGED_BUILT),lib/aged/$(AGED_CORNER))

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# what CI runs after the tests: the sample characterised fresh and aged, the project's own checks,
# signoff of both
check: build
	$(call timed,char,$(BUILD)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --out $(BUILT) \
	  --jobs $(JOBS))
	$(call views,$(SAMPLE),$(BUILT),$(BUILT_NLDM))
	$(call timed,age,$(MAKE) age)
	$(call timed,char aged,$(BUILD)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --dvth $(DVTH) \
	  --out $(AGED_BUILT) --jobs $(JOBS))
	$(call views,$(SAMPLE),$(AGED_BUILT),$(AGED_NLDM))
	$(call timed,offgrid,$(MAKE) offgrid)
	$(call timed,offgrid aged,$(MAKE) offgrid-aged)
	$(call timed,windows,$(MAKE) windows)
	$(call timed,powercheck,$(MAKE) powercheck)
	$(call timed,playback,$(MAKE) playback)
	$(call timed,playback aged,$(MAKE) playback-aged)
	$(call timed,signoff,$(MAKE) signoff)

offgrid:
	$(BUILD)/forecastlib offgrid --kit $(KIT) --corner $(CORNER) --cells $(CELLS) $(LIBS) --jobs $(JOBS)

# aged tables against direct runs of the fixed-source netlists, not of the callback path
offgrid-aged:
	$(BUILD)/forecastlib offgrid --kit $(KIT) --corner $(CORNER) --cells $(AGED_CELLS) $(AGED_LIBS) --netlists $(AGED_NETS) \
	  --jobs $(JOBS) --report $(BUILD)/reports/offgrid-$(AGED_CORNER).json

# setup plus hold and recovery plus removal of the libraries the off-grid checks judge
windows:
	$(BUILD)/forecastlib windows $(LIBS)
	$(BUILD)/forecastlib windows $(AGED_LIBS)

powercheck:
	$(BUILD)/forecastlib powercheck --kit $(KIT) --corner $(CORNER) --cells $(CELLS) $(LIBS) --jobs $(JOBS)

# every output arc of the sample, fresh and aged (against the fixed-source netlists)
playback:
	$(foreach cell,$(subst $(comma), ,$(SAMPLE)),\
	  $(BUILD)/forecastlib playback --kit $(KIT) --corner $(CORNER) --cell $(cell) --lib $(BUILT) &&) true

playback-aged:
	$(foreach cell,$(subst $(comma), ,$(SAMPLE)),\
	  $(BUILD)/forecastlib playback --kit $(KIT) --corner $(CORNER) --cell $(cell) --lib $(AGED_BUILT) \
	    --netlists $(AGED_NETS) --report $(BUILD)/reports/aged &&) true

# the kit error report is printed whatever signoff's verdict, and judges nothing
signoff:
	signoff run signoff/fresh.toml; status=$$?; \
	$(BUILD)/forecastlib kiterrors build/signoff/fresh/models/reference.tt.csv || status=1; \
	signoff run signoff/aged.toml || status=1; \
	exit $$status

# seconds per run with alterparam and with a new circuit per point, beside the last run's counts
bench: build
	$(BUILD)/forecastlib bench --kit $(KIT) --corner $(CORNER) --cells $(CELLS) \
	  --char-report $(BUILD)/reports/char-$(CORNER).json

# signoff's fault runs: a new build tree each time, because a copied tree's CMake files still name
# the original folder; the unit tests that FILTER selects, or the sample's library rewritten from the
# result cache of `check` and the part of its power check or playback that sees the fault
fault-configure:
	rm -rf $(FAULT)
	cmake -S . -B $(FAULT) $(CMAKE_FLAGS)

fault-build: fault-configure
	cmake --build $(FAULT) -j $(JOBS)

fault-test: fault-configure
	cmake --build $(FAULT) -j $(JOBS) --target unit_tests
	$(FAULT)/unit_tests --gtest_filter='$(FILTER)'

fault-powercheck: fault-configure
	cmake --build $(FAULT) -j $(JOBS) --target forecastlib forecastlib-worker
	$(FAULT)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --out $(FAULT)/lib \
	  --jobs $(JOBS) --report $(FAULT)/char.json
	$(FAULT)/forecastlib powercheck --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --lib $(FAULT)/lib \
	  --figures energy --jobs $(JOBS) --report $(FAULT)/powercheck.json

fault-playback: fault-configure
	cmake --build $(FAULT) -j $(JOBS) --target forecastlib forecastlib-worker
	$(FAULT)/forecastlib char --kit $(KIT) --corner $(CORNER) --cells $(SAMPLE) --out $(FAULT)/lib \
	  --jobs $(JOBS) --report $(FAULT)/char.json
	$(FAULT)/forecastlib playback --kit $(KIT) --corner $(CORNER) --arc '$(ECSM_FAULT_ARC)' --lib $(FAULT)/lib \
	  --report $(FAULT)/reports

clean:
	rm -rf $(BUILD) $(FAULT)
