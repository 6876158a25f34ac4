PYTHON ?= python3
DRAWN ?= wa_rbuf_2 wa_ckbuf_4 wa_clbuf_8

.PHONY: all template cells test clean

all: template cells

template:
	$(PYTHON) -m waprex.template --out build/template/sg13g2_row.json
	cmp build/template/sg13g2_row.json template/sg13g2_row.json

# wa_cmp42_1 joins DRAWN when it is drawn again (signoff/pending)
cells:
	$(PYTHON) -m waprex.cells $(DRAWN)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
