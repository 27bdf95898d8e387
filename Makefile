ALL_KITS := $(basename $(notdir $(wildcard kits/*.tcl)))
KITS := $(if $(KIT),$(KIT),$(ALL_KITS))
UNKNOWN := $(filter-out $(ALL_KITS),$(KITS))
ifneq ($(UNKNOWN),)
$(error unknown kit '$(UNKNOWN)'; the kits are $(ALL_KITS))
endif
ROOT := $(CURDIR)
SHELL := /bin/bash
SPICEINIT_sky130 := printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n'

CELLS_sky130 := pair mux2
CELLS_sg13g2 :=
LAYOUT_CELLS_sky130 := pair
LAYOUT_CELLS_sg13g2 :=
CONFIGS := $(wildcard signoff/*_sky130.toml signoff/*_sg13g2.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGIC_sky130 := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --tcl 'set lvs_netlist 1; set top_subckt 1'
TOOL := bin/bieswitchsizer

NETLISTS := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/netlist/$(cell).spice))
LAYOUTS := $(foreach kit,$(KITS),$(foreach cell,$(LAYOUT_CELLS_$(kit)),build/$(kit)/gds/$(cell).gds))
LIBRARY := $(wildcard lib/bss/*.tcl)

.PHONY: all fits netlists layouts signoff test check pending pairstep ronw review lock clean
.DELETE_ON_ERROR:

all: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# xschem turns a failed size lookup into '?', so the size file is read
# strictly first and every written card is checked for plain numbers
build/sky130/netlist/%.spice: xschem/sky130/%.sch $(wildcard xschem/sky130/*.sch xschem/sky130/*.sym) xschem/sky130/xschemrc sizes/sky130.tcl $(LIBRARY)
	@mkdir -p $(@D)
	$(TOOL) check-sizes sky130
	rm -f $@
	$(XSCHEM) --rcfile xschem/sky130/xschemrc -o $(@D) -N $(@F) $<
	$(TOOL) check-netlist $@

build/sky130/gds/%.gds: layout/sky130/%.tcl sizes/sky130.tcl kits/sky130.tcl $(LIBRARY)
	@mkdir -p $(@D) build/sky130/magic
	rm -f $@
	cd build/sky130/magic && $(MAGIC_sky130) $(ROOT)/$< < /dev/null > $*.log 2>&1 \
	    || { cat $*.log; exit 1; }
	@grep -h '^$*:' build/sky130/magic/$*.log
	@test -s $@ || { cat build/sky130/magic/$*.log; echo "layout $@ was not written"; exit 1; }

# fresh fits must equal the committed ones
fits:
	@status=0; \
	for kit in $(KITS); do \
	    $(TOOL) fit --kit $$kit || exit 1; \
	    if ! diff -u fits/$$kit.tcl build/$$kit/fits.tcl > build/$$kit/fits.diff; then \
	        echo "fits/$$kit.tcl differs from the fresh fit build/$$kit/fits.tcl:"; \
	        head -40 build/$$kit/fits.diff; \
	        status=1; \
	    fi; \
	done; \
	exit $$status

signoff: netlists layouts
	@status=0; pids=(); \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    mkdir -p build/logs; \
	    signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/signoff-$$name.log; \
	done; \
	exit $$status

test:
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# a stage's time goes to runs/ci-times.csv
stage = start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
	test -s runs/ci-times.csv || echo "time,commit,cores,stage,seconds,status" > runs/ci-times.csv; \
	echo "$$(date -u +%Y-%m-%dT%H:%M:%SZ),$$(git rev-parse --short HEAD 2>/dev/null || echo none),$$(nproc),$(1),$$(( $$(date +%s) - start )),$$status" >> runs/ci-times.csv; \
	test $$status -eq 0

check:
	@$(call stage,fits)
	@$(call stage,netlists)
	@$(call stage,layouts)
	@$(call stage,test)
	@$(call stage,signoff)
	@$(MAKE) --no-print-directory pending

# one transient of the extracted pair, timed on one thread
pairstep: layouts netlists
	signoff extract signoff/mux2_sky130.toml pair
	@mkdir -p build/sky130/pairstep
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' benches/pairstep.spice > build/sky130/pairstep/pairstep.spice
	$(SPICEINIT_sky130) > build/sky130/pairstep/.spiceinit
	cd build/sky130/pairstep && start=$$(date +%s%N) \
	    && ngspice -b pairstep.spice > pairstep.log 2>&1 \
	    && milliseconds=$$(( ($$(date +%s%N) - start) / 1000000 )) \
	    && seconds=$$(printf '%d.%03d' $$(( milliseconds / 1000 )) $$(( milliseconds % 1000 ))) \
	    && grep -E 'time = |timepoints = ' pairstep.log \
	    && { test -s $(ROOT)/runs/pairstep-times.csv || echo "time,commit,seconds" > $(ROOT)/runs/pairstep-times.csv; } \
	    && echo "$$(date -u +%Y-%m-%dT%H:%M:%SZ),$$(git -C $(ROOT) rev-parse --short HEAD 2>/dev/null || echo none),$$seconds" >> $(ROOT)/runs/pairstep-times.csv \
	    && echo "pairstep: $$seconds s wall"

# Ron times W of the switch device for the pair's hand calculation
ronw:
	@mkdir -p build/sky130/ronw
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' benches/ronw.spice > build/sky130/ronw/ronw.spice
	$(SPICEINIT_sky130) > build/sky130/ronw/.spiceinit
	cd build/sky130/ronw && ngspice -b ronw.spice > ronw.log 2>&1 && grep '^ronw_' ronw.log

# stand-in decks of the design reviews, one folder and one thread each
REVIEW_DECKS := $(wildcard benches/review/*.spice)

review: $(patsubst benches/review/%.spice,build/review/%/run.log,$(REVIEW_DECKS))

build/review/%/run.log: benches/review/%.spice
	@mkdir -p $(@D)
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' $< > $(@D)/deck.spice
	case $* in \
	    *_sg13g2) { cat $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit; echo 'set num_threads=1'; } > $(@D)/.spiceinit ;; \
	    *) $(SPICEINIT_sky130) > $(@D)/.spiceinit ;; \
	esac
	cd $(@D) && PDK=$(if $(findstring _sg13g2,$*),ihp-sg13g2,sky130A) ngspice -b deck.spice > run.log 2>&1

# the project's copies of the locked specification; CI never runs this,
# because signoff run compares the copies with the lock by itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build
