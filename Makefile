# Views of rf16x16. Everything under build/ is made here and never committed.

PYTHON ?= python3
CONFIG := signoff/rf16x16.toml
BENCH ?= pattern
CORNER ?= tt

.PHONY: all model layout netlists benches tables line-loads check-generated test unit signoff sim pattern records crossings tte-sweep read-setup power-split power-corners gear-check write-race wake-limits vret-settle clean

all: rf_ctrl rf_ctrl_routed layout model check-generated

include logic/logic.mk

# DRAWN BLOCKS
# Each drawn block has its own gdstk script, layout/draw_NAME.py for rf_NAME, on the pitch of layout/pitch.py.
DRAWN := array rdcol wdrv rowdec
layout: $(foreach block,$(DRAWN),build/layout/rf_$(block).gds)

build/layout/rf_%.gds: layout/draw_%.py layout/pitch.py
	$(PYTHON) layout/draw_$*.py --output $@

# RETENTION MODEL
# The Poisson kernels are compiled ahead of time, so that each of the tte bench's runs loads them at once.
MODEL_KERNELS := $(shell $(PYTHON) -c "import sysconfig; print('rf16x16/retention/_kernels' + sysconfig.get_config_var('EXT_SUFFIX'))")

model: $(MODEL_KERNELS)

$(MODEL_KERNELS): rf16x16/retention/kernels.py
	$(PYTHON) -m rf16x16.retention.kernels

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) ip/make_netlists.py

benches:
	$(PYTHON) benches/make_benches.py

tables:
	$(PYTHON) sizing/tables.py

# Wire capacitance of the drawn array's lines, from the extracted netlist that signoff simulates
line-loads: layout
	signoff sim signoff/rf_array.toml array_sleep --corner tt --samples 0 --out build/line_loads > build/line_loads.log 2>&1
	$(PYTHON) sizing/line_loads.py build/line_loads/spec/array_sleep/tt/cells.spice

check-generated:
	$(PYTHON) ip/make_netlists.py --check
	$(PYTHON) benches/make_benches.py --check

# TESTS AND SIGN-OFF
unit: model
	$(PYTHON) -m pytest -q tests

# signoff's last line is the verdict, and only SIGNOFF PASS is signed off.
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

# ONE BENCH WHILE DESIGNING
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

pattern: all
	signoff sim $(CONFIG) pattern --corner tt --samples 0

# RECORDED RUNS AND CROSSINGS, OUTSIDE CI
# Each run leaves its folder and log under build/records/; doc/records.md keeps the results.
RECORDS := build/records
CROSSING_BENCHES := cell_write rdcol_keeper rdcol_sense read_access pwrsw

records: all write-race
	mkdir -p $(RECORDS)
	signoff sim benches/records.toml keeper_2us --corner ff --samples 0 --out $(RECORDS)/keeper_2us \
		2>&1 | tee $(RECORDS)/keeper_2us.log
	signoff sim benches/records.toml reset_in_write --corner tt --samples 0 --out $(RECORDS)/reset_in_write \
		2>&1 | tee $(RECORDS)/reset_in_write.log
	signoff sim benches/records.toml stretched_retention --corner ff --samples 0 --out $(RECORDS)/stretched_retention \
		2>&1 | tee $(RECORDS)/stretched_retention.log
	signoff sim $(CONFIG) sleep --corner tt --samples 0 --out $(RECORDS)/retention_tt 2>&1 | tee $(RECORDS)/retention_tt.log
	signoff sim benches/records.toml output_hold --corner ff --at temp=0 --samples 0 --out $(RECORDS)/output_hold \
		2>&1 | tee $(RECORDS)/output_hold.log

# Write race with the drawn predecoder and wd lines, at the fast and the slow ends
write-race: all
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) pattern --corner ff --at temp=0 --samples 0 --out $(RECORDS)/write_race_ff_0c > $(RECORDS)/write_race_ff_0c.log 2>&1 &
	signoff sim $(CONFIG) pattern --corner ss --samples 0 --out $(RECORDS)/write_race_ss > $(RECORDS)/write_race_ss.log 2>&1; wait
	tail -n 4 $(RECORDS)/write_race_ff_0c.log $(RECORDS)/write_race_ss.log

# Reset in retention, a short clock high phase at W0, and the stopped-clock current settled for 20 us
wake-limits: all
	mkdir -p $(RECORDS)
	for width in 2 8; do \
	  signoff sim benches/records.toml reset_in_retention --corner ss --at rstlow=$$width --samples 0 \
	    --out $(RECORDS)/reset_in_retention_$$width > $(RECORDS)/reset_in_retention_$$width.log 2>&1 & \
	done; \
	signoff sim benches/records.toml wake_short_high --corner ss --samples 0 --out $(RECORDS)/wake_short_high \
	  > $(RECORDS)/wake_short_high.log 2>&1; wait
	signoff sim benches/records.toml sleep_settled --corner tt --samples 0 --out $(RECORDS)/sleep_settled \
	  > $(RECORDS)/sleep_settled.log 2>&1
	tail -n 3 $(RECORDS)/reset_in_retention_*.log $(RECORDS)/wake_short_high.log $(RECORDS)/sleep_settled.log

# vdda settling on vret after the entry at the slow corner, across vret's range
VRET_RANGE := 0.5 0.6 0.65
vret-settle: all
	mkdir -p $(RECORDS)
	for vret in $(VRET_RANGE); do \
	  signoff sim $(CONFIG) pwrsw --corner ss --at vret=$$vret --samples 0 --out $(RECORDS)/pwrsw_ss_$$vret \
	    > $(RECORDS)/pwrsw_ss_$$vret.log 2>&1 & \
	done; wait
	grep -h "vret_settle_ns\|vret_level" $(RECORDS)/pwrsw_ss_*/spec/pwrsw/*/run.log

# Active power at every corner, and on consecutive rows at tt; the row itself is at tt
POWER_CORNERS := ss ff sf fs
power-corners: all
	mkdir -p $(RECORDS)
	for corner in $(POWER_CORNERS); do \
	  signoff sim $(CONFIG) power --corner $$corner --samples 0 --out $(RECORDS)/power_$$corner > $(RECORDS)/power_$$corner.log 2>&1 & \
	done; \
	signoff sim benches/records.toml power_consecutive --corner tt --samples 0 --out $(RECORDS)/power_consecutive \
	  > $(RECORDS)/power_consecutive.log 2>&1 & \
	signoff sim $(CONFIG) power --corner ff --at temp=0 --samples 0 --out $(RECORDS)/power_ff_0c > $(RECORDS)/power_ff_0c.log 2>&1; wait
	grep -h "p_active_mw" $(RECORDS)/power_*/spec/power*/*/run.log

# Every power-mode row once with the other integration: the pattern with gear, the wake bench with trap
# (the wake and pwrsw benches of CI are gear)
gear-check: all
	mkdir -p $(RECORDS)
	for corner in ss ff; do \
	  signoff sim benches/records.toml pattern_gear --corner $$corner --samples 0 --out $(RECORDS)/pattern_gear_$$corner \
	    > $(RECORDS)/pattern_gear_$$corner.log 2>&1 & \
	done; \
	signoff sim benches/records.toml wake_trap --corner ff --at temp=0 --samples 0 --out $(RECORDS)/wake_trap_ff_0c \
	  > $(RECORDS)/wake_trap_ff_0c.log 2>&1; wait
	tail -n 3 $(RECORDS)/pattern_gear_*.log $(RECORDS)/wake_trap_ff_0c.log

# Slow and cold is the ss corner itself (1.08 V, 0 C); fast and hot at low supply is ff at 1.08 V.
crossings: all
	mkdir -p $(RECORDS)
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner ss --samples 0 --out $(RECORDS)/crossing_$${bench}_ss 2>&1 \
	    | tee $(RECORDS)/crossing_$${bench}_ss.log; \
	  signoff sim $(CONFIG) $$bench --corner ff --at vdd=1.08 --samples 0 --out $(RECORDS)/crossing_$${bench}_ff_1v08 2>&1 \
	    | tee $(RECORDS)/crossing_$${bench}_ff_1v08.log; done
	# The hold SNM and the array in sleep run at vret, which no vdd sets, so their hot crossing is the ff corner itself.
	for corner in ss ff; do \
	  signoff sim $(CONFIG) snm --corner $$corner --samples 0 --out $(RECORDS)/crossing_snm_$$corner 2>&1 \
	    | tee $(RECORDS)/crossing_snm_$$corner.log; \
	  signoff sim signoff/rf_array.toml array_sleep --corner $$corner --samples 0 --out $(RECORDS)/crossing_array_sleep_$$corner 2>&1 \
	    | tee $(RECORDS)/crossing_array_sleep_$$corner.log; done
	# The wake bench's rows at ff are taken at 0 C, so its hot crossing names its temperature.
	signoff sim $(CONFIG) wake --corner ss --samples 0 --out $(RECORDS)/crossing_wake_ss 2>&1 | tee $(RECORDS)/crossing_wake_ss.log
	signoff sim $(CONFIG) wake --corner ff --at temp=70 --at vdd=1.08 --samples 0 --out $(RECORDS)/crossing_wake_ff_1v08_70c 2>&1 \
	  | tee $(RECORDS)/crossing_wake_ff_1v08_70c.log

# The vdd current of the power and sleep benches split by block; doc/records.md keeps the table.
power-split: all
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) power --corner tt --samples 0 --out $(RECORDS)/power_split > $(RECORDS)/power_split.log 2>&1
	$(PYTHON) benches/supply_split.py $(RECORDS)/power_split/spec/power/tt --window i_vdd
	for corner in ff tt; do \
	  signoff sim $(CONFIG) sleep --corner $$corner --samples 0 --out $(RECORDS)/retention_split_$$corner > $(RECORDS)/retention_split_$$corner.log 2>&1; \
	  $(PYTHON) benches/supply_split.py $(RECORDS)/retention_split_$$corner/spec/sleep/$$corner --window i_vdd || exit 1; \
	  $(PYTHON) benches/supply_split.py $(RECORDS)/retention_split_$$corner/spec/sleep/$$corner --window i_vdd_clocked || exit 1; done

# Read setup at the pins, raddr to clk, at ss with 1.08 V and 0 C, down from 1 ns; doc/records.md keeps the table.
READ_SETUPS := 1.0 0.6 0.4 0.3 0.2 0.1 0.0

read-setup: all
	mkdir -p $(RECORDS)
	for setup in $(READ_SETUPS); do \
	  signoff sim benches/records.toml read_setup --corner ss --at setup=$$setup --samples 0 \
	    --out $(RECORDS)/read_setup_$$setup > $(RECORDS)/read_setup_$$setup.log 2>&1 & \
	done; wait
	grep -h "^read_setup" $(RECORDS)/read_setup_[0-9]*.log

# TTE against vret and temperature for the worst of 200 samples at 70 C; doc/records.md keeps the table.
tte-sweep: all
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) tte --corner tt --samples 200 --at temp=70 --out $(RECORDS)/tte_samples > $(RECORDS)/tte_samples.log 2>&1; \
	  tail -5 $(RECORDS)/tte_samples.log
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m rf16x16.retention.sweep $(RECORDS)/tte_samples/spec/tte $(RECORDS)/tte_sweep \
		2>&1 | tee $(RECORDS)/tte_sweep.log

clean:
	rm -rf build $(MODEL_KERNELS)
