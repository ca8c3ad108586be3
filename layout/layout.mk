#-------------------------------------------------------------------------------
# layout.mk    GDS and picture of the unit array mtb_dline
#-------------------------------------------------------------------------------
BUILD        ?= build
PDK_ROOT     ?= /opt/pdk
MAGIC        ?= magic
KLAYOUT      ?= klayout

LAYOUT_BUILD := $(BUILD)/layout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS   := $(LAYOUT_BUILD)/mtb_dline.gds

.PHONY: layout layout-picture

all: layout

#-------------------------------------------------------------------------------
# GDS from the Magic script
#-------------------------------------------------------------------------------
layout: $(LAYOUT_GDS)

# Magic keeps running on a script error, so the GDS is removed first and its
# absence fails the rule.
$(LAYOUT_GDS): layout/mtb_dline.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mtb_dline.tcl \
	    < /dev/null > magic.log 2>&1
	test -s $@ || (tail -20 $(@D)/magic.log; false)
	$(KLAYOUT) -zz -rd gds=$@ -r layout/extblock.py

#-------------------------------------------------------------------------------
# Picture for the documents
#-------------------------------------------------------------------------------
layout-picture: doc/mtb_dline.png

doc/mtb_dline.png: $(LAYOUT_GDS) layout/picture.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	    -r layout/picture.py
