# Drawn layout, written by Magic from its Tcl script

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic reports a bad command and goes on, and stops a script at a Tcl error
# without failing, so the rule checks that the GDS was written.
build/gds/int1_caps.gds: layout/int1_caps.tcl
	@mkdir -p $(@D)
	@rm -f $@
	INT1_CAPS_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@:.gds=.log) 2>&1 \
	    && test -s $@ || { tail -n 20 $(@:.gds=.log) >&2; rm -f $@; exit 1; }

layout-picture: build/gds/int1_caps.gds
	$(PYTHON_EXE) layout/picture.py $< doc/layout.png

.PHONY: layout-picture
