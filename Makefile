# KUTAL LNA: views, benches, sweeps and checks. Every simulation runs through `signoff` (required).
#   make typical      the main job: every bench on the whole circuit at the typical corner
#   make test         the measurement scripts' unit tests
#   make signoff      the whole sign-off run, as CI does
#   make bench-NAME   one bench at the typical corner; make corners-NAME at the five corners
#   make layout       the drawn core's GDS; make extract its extracted netlist (layout/layout.mk)
#   make sweeps       every recorded run below, each into doc/results/
CONFIG   := signoff/kutal.toml
SWEEPS   := sweeps/sweeps.toml
BENCHES  := ac noise iip3 cmloop startup power well function opcheck
CORNERS  := tt,ss_hot,ss_cold,ff_hot,ff_cold
CROSSING := ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv
PYTHON   ?= python3
TABLE    := $(PYTHON) tools/sweeptable.py
COMMA    := ,

.PHONY: all typical test signoff plots sweeps optable trim-steps crossings trim-ends iip3-band iip3-level mismatch30 ycm bias-nodes \
        $(addprefix bench-,$(BENCHES)) $(addprefix corners-,$(BENCHES)) clean
all: test typical

include layout/layout.mk

typical: extract
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical

test:
	$(PYTHON) -m pytest -q tests

signoff: layout extract
	signoff run $(CONFIG)
	signoff run signoff/kutal_core.toml

$(addprefix bench-,$(BENCHES)): bench-%: extract
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/bench-$*

$(addprefix corners-,$(BENCHES)): corners-%: extract
	signoff sim $(CONFIG) $* --corner $(CORNERS) --samples 0 --out build/corners-$*

plots: extract
	$(PYTHON) tools/plots.py --out doc/img

# recorded runs: $(call sweep,signoff sim arguments,folder,results file,title)
# The table is written even when a run fails, so that the failure is recorded, and the target
# then fails with the run's status.
define sweep
	signoff sim $(1) --out build/$(2); status=$$?; \
	$(TABLE) build/$(2) --out doc/results/$(3).md --title "$(4)" --command "signoff sim $(1)" && exit $$status
endef
SIX      := $(CORNERS),ff_hot_lowv
CODES    := 0,1,2,3,4,5,6,7
TONES    := 60e6,200e6,400e6,600e6,860e6
LEVELS   := -40,-35,-30,-25,-20
RAMPS    := 1e-7,1e-5
TRIMENDS := 0,7
STEPCORN := tt,ss_cold,ff_hot

sweeps: optable trim-steps crossings trim-ends iip3-band iip3-level mismatch30 ycm bias-nodes

optable:
	$(call sweep,$(SWEEPS) optable coupling bias_out --corner $(SIX)$(COMMA)$(CROSSING) --samples 0 --schematic,optable,operating_point,Operating point and coupling of the core and output resistance of vb2 and vb3 (schematic))

trim-steps:
	$(call sweep,$(SWEEPS) optable --corner $(STEPCORN) --samples 0 --schematic --at code=$(CODES),trim-steps,trim_steps,Operating point at every trim code (schematic))

crossings: extract
	$(call sweep,$(SWEEPS) $(BENCHES) --corner $(CROSSING) --samples 0,crossings,crossings,Every bench at the crossings (core extracted and start-up on the schematic))

trim-ends: extract
	$(call sweep,$(SWEEPS) startup ac noise --corner $(CORNERS) --samples 0 --at code=$(TRIMENDS),trim-ends,trim_ends,Trim codes 000 and 111 (core extracted and start-up on the schematic))

iip3-band: extract
	$(call sweep,$(SWEEPS) iip3_band --corner $(CORNERS) --samples 0 --at f1=$(TONES),iip3-band,iip3_band,IIP3 across the band with tones at f1 and f1 + 20 MHz (core extracted))

iip3-level: extract
	$(call sweep,$(SWEEPS) iip3_level --corner $(CORNERS) --samples 0 --at pin_dbm=$(LEVELS),iip3-level,iip3_level,IIP3 against tone level at 400 and 420 MHz (core extracted))

mismatch30: extract
	$(call sweep,$(CONFIG) ac noise cmloop --corner tt --samples 30,mismatch30,mismatch30,30 fixed-seed mismatch samples at tt (core extracted))

ycm: extract
	$(call sweep,$(SWEEPS) ycm --corner $(SIX)$(COMMA)$(CROSSING) --samples 0,ycm,ycm,Common-mode input admittance of the pins with the chokes removed (core extracted))

bias-nodes: extract
	$(call sweep,$(SWEEPS) bias_nodes --corner $(SIX) --samples 0 --at tramp=$(RAMPS),bias-nodes,bias_nodes,Extremes of the bias nodes through a supply ramp (core extracted))

clean:
	rm -rf build
