PYTHON ?= python3
DRAWN ?=

.PHONY: all template cells test clean

all: template cells

template:
	$(PYTHON) -m waprex.template --out build/template/sg13g2_row.json
	cmp build/template/sg13g2_row.json template/sg13g2_row.json

# wa_cmp42_1 joins DRAWN once its generator places every pin bar (signoff/pending)
cells:
	$(if $(DRAWN),$(PYTHON) -m waprex.cells $(DRAWN),@echo "no cell is drawn yet")

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
