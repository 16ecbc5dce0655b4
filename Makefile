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

.PHONY: all typical test signoff plots sweeps optable trim-steps crossings trim-ends iip3-band iip3-level mismatch30 ycm bias-nodes \
        $(addprefix bench-,$(BENCHES)) $(addprefix corners-,$(BENCHES)) clean
all: test typical

include layout/layout.mk

typical:
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical

test:
	$(PYTHON) -m pytest -q tests

signoff: layout extract
	signoff run $(CONFIG)
	signoff run signoff/kutal_core.toml

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/bench-$*

$(addprefix corners-,$(BENCHES)): corners-%:
	signoff sim $(CONFIG) $* --corner $(CORNERS) --samples 0 --out build/corners-$*

plots:
	$(PYTHON) tools/plots.py --out doc/img

# recorded runs
sweeps: optable trim-steps crossings trim-ends iip3-band iip3-level mismatch30 ycm bias-nodes

optable:
	signoff sim $(SWEEPS) optable coupling --corner $(CORNERS),ff_hot_lowv --samples 0 --schematic --out build/optable
	$(TABLE) build/optable --out doc/results/operating_point.md --title "Operating point and coupling of the core (schematic)" \
	  --command "signoff sim $(SWEEPS) optable coupling --corner $(CORNERS),ff_hot_lowv --samples 0 --schematic"

trim-steps:
	signoff sim $(SWEEPS) optable --corner tt,ss_cold,ff_hot --samples 0 --schematic --at code=0,1,2,3,4,5,6,7 --out build/trim-steps
	$(TABLE) build/trim-steps --out doc/results/trim_steps.md --title "Operating point at every trim code (schematic)" \
	  --command "signoff sim $(SWEEPS) optable --corner tt,ss_cold,ff_hot --samples 0 --schematic --at code=0,1,2,3,4,5,6,7"

crossings:
	signoff sim $(SWEEPS) $(BENCHES) --corner $(CROSSING) --samples 0 --out build/crossings
	$(TABLE) build/crossings --out doc/results/crossings.md --title "Every bench at the crossings (core extracted, start-up on the schematic)" \
	  --command "signoff sim $(SWEEPS) $(BENCHES) --corner $(CROSSING) --samples 0"

trim-ends:
	signoff sim $(SWEEPS) startup ac noise --corner $(CORNERS) --samples 0 --at code=0,7 --out build/trim-ends
	$(TABLE) build/trim-ends --out doc/results/trim_ends.md --title "Trim codes 000 and 111 (schematic)" \
	  --command "signoff sim $(SWEEPS) startup ac noise --corner $(CORNERS) --samples 0 --at code=0,7"

iip3-band:
	signoff sim $(SWEEPS) iip3_band --corner $(CORNERS) --samples 0 --at f1=60e6,200e6,400e6,600e6,860e6 --out build/iip3-band
	$(TABLE) build/iip3-band --out doc/results/iip3_band.md --title "IIP3 across the band, tones f1 and f1 + 20 MHz (schematic)" \
	  --command "signoff sim $(SWEEPS) iip3_band --corner $(CORNERS) --samples 0 --at f1=60e6,200e6,400e6,600e6,860e6"

iip3-level:
	signoff sim $(SWEEPS) iip3_level --corner $(CORNERS) --samples 0 --at pin_dbm=-40,-35,-30,-25,-20 --out build/iip3-level
	$(TABLE) build/iip3-level --out doc/results/iip3_level.md --title "IIP3 against tone level, 400 and 420 MHz (schematic)" \
	  --command "signoff sim $(SWEEPS) iip3_level --corner $(CORNERS) --samples 0 --at pin_dbm=-40,-35,-30,-25,-20"

mismatch30:
	signoff sim $(CONFIG) ac noise cmloop --corner tt --samples 30 --out build/mismatch30
	$(TABLE) build/mismatch30 --out doc/results/mismatch30.md --title "30 fixed-seed mismatch samples at tt (core extracted)" \
	  --command "signoff sim $(CONFIG) ac noise cmloop --corner tt --samples 30"

ycm:
	signoff sim $(SWEEPS) ycm --corner $(CORNERS),ff_hot_lowv,$(CROSSING) --samples 0 --out build/ycm
	$(TABLE) build/ycm --out doc/results/ycm.md --title "Common-mode input admittance of the pins, chokes removed (schematic)" \
	  --command "signoff sim $(SWEEPS) ycm --corner $(CORNERS),ff_hot_lowv,$(CROSSING) --samples 0"

bias-nodes:
	signoff sim $(SWEEPS) bias_nodes --corner $(CORNERS),ff_hot_lowv --samples 0 --at tramp=1e-7,1e-5 --out build/bias-nodes
	$(TABLE) build/bias-nodes --out doc/results/bias_nodes.md --title "Extremes of the bias nodes through a supply ramp (schematic)" \
	  --command "signoff sim $(SWEEPS) bias_nodes --corner $(CORNERS),ff_hot_lowv --samples 0 --at tramp=1e-7,1e-5"

clean:
	rm -rf build
