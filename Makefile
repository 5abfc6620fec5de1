XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias vref pfd cp lf vco div2 vsum idac cml2cmos cml2cmos_pair tspc chopclk xorpd comp
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all setup netlists model test pytest signoff clean

all: netlists model rtl

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist's .ends is checked
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { cat build/$*.xschem.log; rm -f $@; exit 1; }

model: build/vco.osdi

build/vco.osdi: model/vco.va
	@mkdir -p build
	openvaf $< -o $@

# vlnggen names its library after a .v source, so with .sv sources it writes a bare .so
.PHONY: rtl
rtl: build/twiq_ctrl_cosim.so build/twiq_ctrl_cosim_short.so

# the loop bench's settling run starts at the tap, so its controller holds the preset for 8 clk62 cycles, not 64.
# a hold of at least 5 outlasts the wrapper's band override, so no band search starts. ngspice reads its own
# options up to the --
build/twiq_ctrl_cosim_short.so: HOLD := -- -GPRESET_CYCLES=8

build/twiq_ctrl_cosim.so build/twiq_ctrl_cosim_short.so: build/%.so: rtl/twiq_ctrl_cosim.sv rtl/twiq_ctrl.sv
	rm -rf build/$*.obj && mkdir -p build/$*.obj
	cd build/$*.obj && ngspice vlnggen $(HOLD) ../../rtl/twiq_ctrl_cosim.sv ../../rtl/twiq_ctrl.sv > vlnggen.log 2>&1
	@test -f build/$*.obj/.so || { cat build/$*.obj/vlnggen.log; exit 1; }
	mv build/$*.obj/.so $@

setup:
	@for tool in ngspice xschem signoff openvaf verilator iverilog; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	python3 -m pip install -q -r requirements.txt

test: setup all
	python3 -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	signoff run signoff/twiq.toml

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/twiq.toml

clean:
	rm -rf build

# each block's shortest bench at the crossings of the ranges, outside CI
.PHONY: crossings
crossings: netlists
	sh benches/crossings/run.sh build/crossings

# fitted model parameters at each corner, from the model bench's block fits; every corner runs before a failure stops make
.PHONY: params
params: netlists
	@failed=""; for corner in tt ss ff; do \
	  signoff sim signoff/twiq.toml model --corner $$corner --out build/params_$$corner -j 1; \
	  python3 model/params.py build/params_$$corner/spec/model/$$corner/params.json model/params/$$corner.json \
	    "make params (signoff sim signoff/twiq.toml model --corner $$corner)" || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "no fitted parameters at:$$failed"; exit 1; fi

# the whole IP on transistors for 60 reference cycles at tt, outside CI (40 to 60 CPU-minutes). Its configuration
# holds the loop bench entry with the command swapped and a longer time-out, so the run gets the same models and
# cells, and of the loop rows only lock, lock_count and power, which are all that the long run prints
.PHONY: settle60
settle60: netlists
	python3 benches/loop.py config > build/settle60.toml
	signoff sim build/settle60.toml loop --corner tt --out build/settle60 -j 1

# the pair converters' decks at each corner, outside CI: skew over eight mismatch samples, the trim sweep at the
# corner's own temperature and at both ends, power and input capacitance
.PHONY: pair-decks
pair-decks: netlists
	python3 benches/pair.py config > build/pair.toml
	@failed=""; for corner in tt ss ff; do \
	  signoff sim build/pair.toml pair --corner $$corner --out build/pair_$$corner -j 1 || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "pair decks failed at:$$failed"; exit 1; fi

# the sensor's block decks, outside CI: nominal offsets and power, mismatch samples, the skew and duty case, the
# blank's end slowed, the flops' margins, the chop edge swept across the I cycle, the fit's offsets and the settling
.PHONY: sensor-decks
sensor-decks: netlists
	python3 benches/sensor.py config > build/sensor.toml
	@failed=""; for bench in nominal mismatch skew_duty slowed margins sweep_quadrature sweep_i_pair sweep_q_pair fit settle; do \
	  signoff sim build/sensor.toml sensor_$$bench --out build/sensor_$$bench -j 1 || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "sensor decks failed:$$failed"; exit 1; fi
