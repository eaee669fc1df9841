# =============================================================================
# Makefile
# Benches, Monte Carlo, plots and tests
# =============================================================================

CONFIG  ?= signoff/howlo.toml
CORNER  ?= tt
VDD     ?=
TEMP    ?=
CODE    ?= -1
VTUNE   ?=
N       ?= 200

AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) --at sel_code=$(CODE) \
     $(if $(VTUNE),--at vtune=$(VTUNE))

.PHONY: zact tran mc plots test signoff

# single benches
zact:
	signoff sim $(CONFIG) zact --corner $(CORNER) --samples 0 $(AT) --out build/zact
	python3 -m howlo.bench table build/zact

tran:
	signoff sim $(CONFIG) tran --corner $(CORNER) $(AT) --out build/tran

# long Monte Carlo of the margin, samples and failures kept in runs/
mc:
	mkdir -p runs
	signoff sim $(CONFIG) zact --samples $(N) --out build/mc | tee runs/mc_$(N).txt

plots:
	python3 -m howlo.plots

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)
