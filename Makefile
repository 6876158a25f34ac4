PYTHON ?= python3
FS_CELLS ?= wa_ckbuf_4 wa_clbuf_8
NFS_CELLS ?= wa_rbuf_2
DRAWN ?= $(NFS_CELLS) $(FS_CELLS)
TYPICAL = build/lib/typ_1p20V_25C

KIT_REFERENCE = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

.PHONY: all template cells views reference test clean

all: template cells views reference

template:
	$(PYTHON) -m waprex.template --out build/template/sg13g2_row.json
	cmp build/template/sg13g2_row.json template/sg13g2_row.json

# wa_cmp42_1 joins DRAWN when it is drawn again (signoff/pending)
cells:
	$(PYTHON) -m waprex.cells $(DRAWN)

# Liberty at both corners from the extracted cells, then Verilog from the typical Liberty
views:
	signoff extract signoff/wa_sg13g2.toml $(DRAWN) --out build/extract
	$(PYTHON) -m waprex.characterise $(DRAWN)
	$(PYTHON) -m waprex.verilog --lib $(TYPICAL)/wa_sg13g2.lib --out build/verilog $(FS_CELLS)
	$(PYTHON) -m waprex.verilog --lib $(TYPICAL)/wa_sg13g2_nfs.lib --out build/verilog $(NFS_CELLS)

# the kit's buffers through the same characteriser, judged against the kit's tables
reference:
	signoff extract signoff/wa_sg13g2.toml $(KIT_REFERENCE) --out build/extract-kit --to build/extracted-kit
	$(PYTHON) -m waprex.characterise --kit --extracted build/extracted-kit --out build/lib/reference \
		--work build/characterise-kit $(KIT_REFERENCE)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
