# dribiquad: KHN gm-C biquad macro

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := resp noise thd power wake

.PHONY: all sim check test signoff lock plots figures picture crossings records record-kick-q clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: build/layout/khn_ota.gds build/layout/khn_ota.spice build/model/khn_biquad.osdi

# LAYOUT
build/layout/khn_ota.gds: layout/khn_ota.tcl spice/khn_ota.spice spice/khn_cdn.spice
	@mkdir -p build/layout
	$(MAGIC) layout/khn_ota.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep '^khn_ota:' build/layout/magic.log

# the extracted netlist that the benches simulate, reduced for speed
build/layout/khn_ota.spice: build/layout/khn_ota.gds layout/reduce_netlist.tcl spice/khn_ota.spice spice/khn_cdn.spice
	$(SIGNOFF) extract signoff/khn_ota.toml khn_ota
	tclsh layout/reduce_netlist.tcl build/extracted/khn_ota.spice $@

# committed with this rule as its generator
picture: build/layout/khn_ota.gds
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
	    view.load_layout('build/layout/khn_ota.gds', 0); view.max_hier(); view.zoom_fit(); \
	    view.save_image('doc/img/khn_ota_layout.png', 480, 660)"

# MODEL
build/model/khn_biquad.osdi: model/khn_biquad.va model/alpha_table.tcl
	@mkdir -p build/model
	tclsh model/alpha_table.tcl build/model
	openvaf -I build/model model/khn_biquad.va -o $@

# MAIN JOB
# the biquad at tt on the schematic
sim:
	@for bench in $(MAIN_BENCHES); do \
	    $(SIGNOFF) sim signoff/khn_biquad.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# OWN TESTS, SIGN-OFF, OPEN ITEMS
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all
	tclsh tests/meas/run.tcl
	tclsh tests/dr8.tcl
	tclsh tests/reduce_netlist.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# CROSSINGS
# the response at every crossing of the specified ranges, the ring-down at the fast ones and with slow transistors
# and fast passives, where Q at F = 255 reads 12.1, and the carry of bit 6 at ss, 1.98 V, 125 C, outside CI;
# misses go to signoff/pending
CROSSINGS := tt_hot_low,tt_hot_hv,tt_cold_low,tt_cold_hv,ss_hot_hv,ss_cold_hv,ff_hot_low,ff_hot_hv,ff_cold_low,ss_fast_rc,ff_slow_rc
crossings: all
	-$(SIGNOFF) sim crossings/khn_biquad.toml resp --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings/resp
	-$(SIGNOFF) sim crossings/khn_biquad.toml ring --corner ff_hot_low,ff_hot_hv,ff_cold_low,ss_fast_rc --samples 0 -j 3 \
	    --out build/crossings/ring
	-$(SIGNOFF) sim crossings/khn_biquad.toml carry --corner ss_hot_hv --samples 0 --out build/crossings/carry

# LONG RECORDS
# from the model, outside CI: the model bench at the four corners, then the sweeps over the words and the
# distortion runs; the tables in doc/records/ and their PNGs are committed with these rules as their generator.
# A corner where the model bench fails is written as such in every table, so that failure does not stop the rule.
records: REVISION := $(shell git rev-parse --short HEAD)$(shell git status --porcelain | grep -q . && echo ' with uncommitted changes')
records: all
	rm -rf build/records
	-$(SIGNOFF) sim signoff/khn_biquad.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/records/model
	RECORDS_REVISION='$(REVISION)' tclsh records/code_map.tcl
	RECORDS_REVISION='$(REVISION)' tclsh records/q_word.tcl
	RECORDS_REVISION='$(REVISION)' tclsh records/thd.tcl
	gnuplot -e "data='doc/records/model_code_map.txt'; out='doc/img/model_code_map.png'; revision='$(REVISION)'" doc/plots/model_code_map.gp
	gnuplot -e "data='doc/records/model_q_word.txt'; out='doc/img/model_q_word.png'; revision='$(REVISION)'" doc/plots/model_q_word.gp
	gnuplot -e "data='doc/records/model_thd.txt'; out='doc/img/model_thd.png'; revision='$(REVISION)'" doc/plots/model_thd.gp

# LOCKED LIMITS
# run by hand when the locked limits change; the sign-off compares the copies itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# DATASHEET PLOTS AND RECORDS
# Transistor runs (khn_ota extracted, the rest schematic) into build/plots/, about 13 minutes on two cores.
# The PNGs in doc/img/ and the tables in doc/records/ are committed with these rules as their generator.
PLOTS := build/plots
SIM := $(SIGNOFF) sim signoff/khn_biquad.toml

# Every setting that a row's at names is given, so that each command runs only the cases listed. The resp
# and sweep rows are judged at settings they were not written for and miss, so their exit status is ignored
# here, and a run that left no data fails in figures instead.
plots:
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	git describe --always --dirty > $(PLOTS)/revision
	-$(SIM) resp --corner tt --samples 0 --at fcode=6,28,55,110,167,255 -j 2 --out $(PLOTS)/codes
	-$(SIM) resp --corner tt,ss_hot,ff_cold --samples 0 --at fcode=55 --at irefscale=0.8,1,1.2 -j 2 --out $(PLOTS)/iref
	$(SIM) noise --corner tt --samples 0 --out $(PLOTS)/noise
	$(SIM) wake --corner tt --samples 0 --at fcode=55 --at qcode=64 --at tstop=21u --out $(PLOTS)/wake
	-$(SIM) sweep --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out $(PLOTS)/sweep
	$(MAKE) --no-print-directory figures

# from the runs already in build/plots/
figures:
	tclsh doc/records/tables.tcl $(PLOTS) doc/records
	gnuplot -e "data='$(foreach code,6 55 167,$(PLOTS)/codes/spec/resp/tt_fcode_$(code).0/resp.dat)'; \
	    rev='$$(cat $(PLOTS)/revision)'; out='doc/img/response_tt.png'" doc/plots/response.gp
	gnuplot -e "data='$(PLOTS)/noise/spec/noise/tt/noise.dat'; rev='$$(cat $(PLOTS)/revision)'; out='doc/img/noise_tt.png'" \
	    doc/plots/noise.gp
	gnuplot -e "data='$(PLOTS)/wake/spec/wake/tt_fcode_55.0_qcode_64.0_tstop_21u/wake.dat'; rev='$$(cat $(PLOTS)/revision)'; \
	    out='doc/img/wake_tt.png'" doc/plots/wake.gp
	gnuplot -e "data='doc/records/f0_code_transistors.txt'; rev='$$(cat $(PLOTS)/revision)'; out='doc/img/f0_code.png'" \
	    doc/plots/f0_code.gp

# RECORDS
# too long for CI, so outside check; the table in doc/records/ is committed with this rule as its generator
record-kick-q: all
	tclsh records/kick_q.tcl
