KIT ?= kits/sky130.tcl
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZED = build/sky130/sizing.tcl

.PHONY: all test sqdiv_sky130 sqdiv_sg13g2 edc_sky130 signoff clean

all: $(SIZED)

$(SIZED): $(KIT) bin/apart $(wildcard lib/apart/*.tcl)
	bin/apart $(KIT)

test: all
	tclsh tests/all.tcl

build/layout/sqdiv.mag: $(SIZED) layout/sky130/sqdiv.tcl
	mkdir -p build/layout
	$(MAGIC) layout/sky130/sqdiv.tcl > build/layout/sqdiv_magic.log 2>&1 </dev/null
	test -s build/layout/sqdiv.mag

sqdiv_sky130: build/layout/sqdiv.mag

# The calculator from the unit's sizing file. It has no prerequisites, so
# that an edit of the calculator's tables alone does not size the unit
# again, and bin/apart stops if the sizing file is missing.
edc_sky130:
	bin/apart calculator $(KIT)

# SG13G2 is sized and simulated on the schematic; its layout belongs to the
# next release
sqdiv_sg13g2: build/sg13g2/sizing.tcl

build/sg13g2/sizing.tcl: kits/sg13g2.tcl bin/apart $(wildcard lib/apart/*.tcl)
	bin/apart kits/sg13g2.tcl

signoff: sqdiv_sky130
	signoff run signoff/sqdiv_sky130.toml

clean:
	rm -rf build
