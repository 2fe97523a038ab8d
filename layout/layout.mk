PDK_ROOT   ?= /opt/pdk
MAGIC      ?= magic
KLAYOUT    ?= klayout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/pa_bank.gds $(LAYOUT_DIR)/pa_switch.gds

# Magic crashes at start-up when HOME is unset, so it is given one under build/. After a Tcl
# error it waits at its prompt and then exits with status 0: stdin is closed so that it ends,
# and the old GDS is removed first so that only a finished script leaves one.
$(LAYOUT_DIR)/pa_bank.gds: layout/pa_bank.tcl
	@mkdir -p $(LAYOUT_DIR)/home
	@rm -f $@
	@HOME=$(abspath $(LAYOUT_DIR)/home) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pa_bank.tcl \
	  < /dev/null > $(LAYOUT_DIR)/pa_bank.log 2>&1; \
	  grep '^pa_bank:' $(LAYOUT_DIR)/pa_bank.log; \
	  if [ ! -s $@ ]; then cat $(LAYOUT_DIR)/pa_bank.log; echo "magic wrote no $@" >&2; exit 1; fi

$(LAYOUT_DIR)/pa_switch.gds: layout/pa_switch.tcl
	@mkdir -p $(LAYOUT_DIR)/home
	@rm -f $@
	@HOME=$(abspath $(LAYOUT_DIR)/home) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pa_switch.tcl \
	  < /dev/null > $(LAYOUT_DIR)/pa_switch.log 2>&1; \
	  grep '^pa_switch:' $(LAYOUT_DIR)/pa_switch.log; \
	  if [ ! -s $@ ]; then cat $(LAYOUT_DIR)/pa_switch.log; echo "magic wrote no $@" >&2; exit 1; fi

layout-png: $(LAYOUT_DIR)/pa_bank.gds doc/pa_switch_layout.png
	$(KLAYOUT) -zz -r layout/png.py -rd gds=$(LAYOUT_DIR)/pa_bank.gds -rd png=doc/pa_bank_layout.png

# KLayout writes 24-bit RGB. The switch's drawing holds about twenty colours, so it is stored with
# a palette (Pillow, which matplotlib brings), which halves the file and loses nothing.
doc/pa_switch_layout.png: $(LAYOUT_DIR)/pa_switch.gds layout/png.py
	$(KLAYOUT) -zz -r layout/png.py -rd gds=$< -rd png=$(LAYOUT_DIR)/pa_switch_layout.png
	$(PYTHON) -c "import sys; from PIL import Image; Image.open(sys.argv[1]).quantize(256).save(sys.argv[2], optimize=True)" \
	  $(LAYOUT_DIR)/pa_switch_layout.png $@
