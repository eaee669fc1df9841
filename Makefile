# =============================================================================
# Makefile
# Benches, Monte Carlo, plots and tests
# =============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  ?= signoff/howlo.toml
CORNER  ?= tt
VDD     ?=
TEMP    ?=
CODE    ?= -1
VTUNE   ?=
N       ?= 200
JOBS    ?=
J        = $(if $(JOBS),-j $(JOBS))

AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) --at sel_code=$(CODE) \
     $(if $(VTUNE),--at vtune=$(VTUNE))

.PHONY: gds zact tran mc mc-record params modeltran plots test signoff budget crossings

# leaf cell layouts, one GDS a cell
PYTHON_EXE   ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds:
	$(PYTHON_EXE) layout/draw.py build/gds

# single benches
zact:
	signoff sim $(CONFIG) zact --corner $(CORNER) --samples 0 $(AT) --out build/zact
	python3 -m howlo.bench table build/zact

tran:
	signoff sim $(CONFIG) tran --corner $(CORNER) $(AT) --out build/tran

# long Monte Carlo of the margin at 1.62 V, every sample and every one below
# the row's 1.2 kept in runs/; the negres_ss27 row's samples at 27 C run with
# it and are kept apart
MC_CORNER ?= ss

mc:
	mkdir -p runs
	signoff sim $(CONFIG) zact --corner $(MC_CORNER) --at vdd=1.62 --samples $(N) $(J) \
	    --out build/mc | tee runs/mc_$(N).txt || true
	$(MAKE) mc-record N=$(N) MC_CORNER=$(MC_CORNER)

# A sample whose run failed has no margin and is listed as failed, not dropped.
mc-record:
	$(call mc_table,$(MC_CORNER)_vdd_1.62,mc_$(N))
	$(call mc_table,$(MC_CORNER)_temp_27_vdd_1.62,mc_$(N)_27c)

define mc_table
	echo "sample,margin" > runs/$(2).csv
	for k in $$(seq 1 $(N)); do \
	    log=build/mc/spec/zact/$(1)_sample_$$k/post.log; \
	    margin=$$(sed -n 's/^margin = //p' $$log 2>/dev/null); \
	    echo "$$k,$${margin:-failed}"; \
	done >> runs/$(2).csv
	awk -F, 'NR > 1 && ($$2 == "failed" || $$2 < 1.2)' runs/$(2).csv > runs/$(2)_below.csv
	echo "$(2): samples below 1.2 or failed: $$(wc -l < runs/$(2)_below.csv)" | tee -a runs/mc_$(N).txt
endef

# shipped model parameters: the model bench's fit at typical, cells extracted
params:
	signoff sim $(CONFIG) model --corner tt --out build/params
	cp build/params/spec/model/tt/params.json howlo/params_typ.json

# the fitted model against transients at every code and corner
modeltran:
	mkdir -p runs
	signoff sim design/budget.toml modeltran -j 4 --corner tt,ss,ff,ss_cold --out build/modeltran \
	    | tee runs/model_tran.txt

# budget benches and the crossings, outside CI
# CODE0_EDGES: code 0 band edges in GHz, ff at -40 C with vtune = 0.2 V and
# ss at 125 C with vtune = VDD - 0.2 V, from the coverage run
CODE0_EDGES ?=

budget:
	signoff sim design/budget.toml tailsweep --corner ss --at vdd=1.62 --out build/budget/tailsweep
	signoff sim design/budget.toml bankfom --corner ss --schematic --out build/budget/bankfom
	signoff sim design/budget.toml tuneslope --corner tt,ss,ff,ss_cold --out build/budget/tuneslope
	$(if $(CODE0_EDGES),HOWLO_CODE0_EDGES=$(CODE0_EDGES)) signoff sim design/budget.toml frontier --corner ss \
	    --out build/budget/frontier

crossings:
	signoff sim design/crossings.toml bankq tailop zact tran $(J) \
	    --corner x_ss_cold,x_ff_hot_low,x_ff_wcs,x_ss_bcs,x_ss_bcs_cold --samples 0 --out build/crossings \
	    | tee runs/crossings.txt

plots:
	python3 -m howlo.plots

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)
