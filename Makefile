# lonbar-cells build and sign-off

KNOWN_PDKS := ihp-sg13g2
# The shell's PDK often names the kit that other tools default to, so only the command line sets it.
ifneq ($(origin PDK),command line)
PDK := ihp-sg13g2
endif
ifeq ($(filter $(PDK),$(KNOWN_PDKS)),)
$(error unknown PDK '$(PDK)': the only known kit is $(KNOWN_PDKS))
endif
export PDK

BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SOURCES := $(wildcard lonbar/*.py lonbar/prims/*.py lonbar/blocks/*.py)

AMUX4_CELLS := tgate cap_ratio45 tchannel nonoverlap apad select vcm_ref amux4
AMUX4_BENCHES := tb_tgate_ron tb_tgate_inj tb_cap_ratio45 tb_tchannel_ron tb_tchannel_inj tb_tchannel_leak \
                 tb_tchannel_iso tb_phasegap tb_nonoverlap_en tb_nonoverlap_power tb_nonoverlap_runt tb_padcap \
                 tb_apad_esd tb_decode_inj tb_skew_sweep tb_decode_en \
                 tb_decode_skew tb_vcm_ref tb_amux4_ron tb_amux4_iso tb_amux4_leak tb_channel_ron tb_channel_inj \
                 tb_channel_inj_idle tb_amux4_gap tb_amux4_inj
PRIMS_CELLS := cap_ratio3
PRIMS_BENCHES := tb_cap_ratio3
CONFIGS := signoff/amux4.toml signoff/prims.toml

.PHONY: all venv amux4 prims $(AMUX4_CELLS) $(PRIMS_CELLS) test pytest rings lefread own-checks signoff sizes study study-nonoverlap \
        study-control clean
.DELETE_ON_ERROR:

all: amux4 prims

# ENVIRONMENT
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# CELLS
define cell_views
$(1): $(BUILD)/gds/$(1).gds $(BUILD)/gds/$(1).rings $(BUILD)/xschem/$(1).spice $(BUILD)/lef/$(1).lef
endef
$(foreach c,$(AMUX4_CELLS) $(PRIMS_CELLS),$(eval $(call cell_views,$(c))))

amux4: $(filter-out amux4,$(AMUX4_CELLS)) $(AMUX4_BENCHES:%=$(BUILD)/xschem/%.spice)
prims: $(PRIMS_CELLS) $(PRIMS_BENCHES:%=$(BUILD)/xschem/%.spice)

$(BUILD)/gds/%.gds $(BUILD)/gds/%.rings $(BUILD)/spice/%.spice: $(SOURCES) | venv
	$(PYTHON) -m lonbar.build --pdk $(PDK) --out $(BUILD) $*

# Typed-out schematics follow their generator.
xschem/tchannel.sch: xschem/tchannel_sch.py xschem/typeout.py lonbar/blocks/tchannel.py lonbar/prims/logic.py lonbar/prims/tgate.py | venv
	$(PYTHON) $<
xschem/nonoverlap.sch: xschem/nonoverlap_sch.py xschem/typeout.py lonbar/blocks/nonoverlap.py lonbar/blocks/row.py \
                      lonbar/prims/logic.py | venv
	$(PYTHON) $<
CONTROL_BENCHES := tb_decode_inj tb_skew_sweep tb_decode_en tb_decode_skew tb_vcm_ref
$(CONTROL_BENCHES:%=xschem/%.sch): xschem/control_tb_sch.py | venv
	$(PYTHON) $< $(notdir $(basename $@))
xschem/vcm_ref.sch xschem/vcm_ref.sym &: xschem/vcm_ref_sch.py xschem/typeout.py lonbar/blocks/vcm_ref.py | venv
	$(PYTHON) $<
xschem/tb_amux4_ron.sch xschem/tb_amux4_iso.sch xschem/tb_amux4_leak.sch: xschem/amux4_tb_sch.py xschem/control_tb_sch.py lonbar/blocks/amux.py lonbar/blocks/row.py | venv
	$(PYTHON) $< $(notdir $(basename $@))
xschem/tb_amux4_gap.sch xschem/tb_amux4_inj.sch: xschem/amux4_timing_tb_sch.py xschem/amux4_tb_sch.py xschem/control_tb_sch.py lonbar/blocks/amux.py lonbar/blocks/row.py | venv
	$(PYTHON) $< $(notdir $(basename $@))
CHANNEL_BENCHES := tb_channel_ron tb_channel_inj tb_channel_inj_idle
$(CHANNEL_BENCHES:%=xschem/%.sch): xschem/channel_tb_sch.py xschem/amux4_tb_sch.py xschem/control_tb_sch.py | venv
	$(PYTHON) $< $(notdir $(basename $@))
xschem/amux4.sch xschem/amux4.sym &: xschem/amux4_sch.py xschem/typeout.py lonbar/blocks/amux.py | venv
	$(PYTHON) $<
xschem/select.sch xschem/select.sym &: xschem/select_sch.py xschem/typeout.py lonbar/blocks/select.py lonbar/blocks/row.py \
                                      lonbar/prims/logic.py | venv
	$(PYTHON) $<

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	bash xschem/netlist.sh $* $(BUILD)/xschem

# amux4's netlist carries its cells' schematics.
$(BUILD)/xschem/amux4.spice: $(filter-out xschem/tb_% xschem/amux4.sch,$(wildcard xschem/*.sch))

$(BUILD)/xschem/tb_%.spice: xschem/tb_%.sch $(wildcard xschem/*.sym) $(filter-out xschem/tb_%,$(wildcard xschem/*.sch))
	bash xschem/netlist.sh tb_$* $(BUILD)/xschem

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds lonbar/magic/lef.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) lonbar/magic/lef.tcl $< $* $@ > $(BUILD)/lef/$*.magic.log 2>&1
	@grep -q "^MACRO $*$$" $@ || { echo "no LEF macro for $* (see $(BUILD)/lef/$*.magic.log)"; exit 1; }

# TESTS AND SIGN-OFF
# Each step prints its wall time and the CPU time of all its processes, which the CI budget is kept against.
timed = /usr/bin/time -f "$(1): %e s wall, %U s user, %S s system"

test: pytest rings lefread own-checks signoff sizes

pytest: all | venv
	@$(call timed,pytest) $(PYTHON) -m pytest -q tests

# Every device that its generator declares must sit in a closed, contacted guard ring of its own.
rings: all | venv
	@$(call timed,rings) $(PYTHON) -m lonbar.rings --pdk $(PDK) $(CONFIGS)

# OpenROAD, a user's first reader of our LEF, must take the kit's technology LEF and every built LEF without a warning.
lefread: all | venv
	@$(call timed,lefread) $(PYTHON) -m lonbar.lefread --pdk $(PDK) $(CONFIGS)

# LU.b and the wide-metal spacings measured in our own scripts, beside signoff's DRC.
own-checks: all | venv
	@$(call timed,own-checks) $(PYTHON) -m lonbar.rules --pdk $(PDK) $(CONFIGS)

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(call timed,signoff $$config) signoff run $$config || status=1; \
	done; exit $$status

# Other tgate and array sizes through DRC and LVS, so that a resized default is drawn clean too.
sizes: | venv
	@$(call timed,sizes drawn) $(PYTHON) tests/cases/sizes.py $(BUILD)/sizes
	@$(PYTHON) -m lonbar.rules --pdk $(PDK) tests/cases/sizes.toml > $(BUILD)/sizes/rules.txt || \
	    { cat $(BUILD)/sizes/rules.txt; exit 1; }; echo "own checks on $(BUILD)/sizes: $$(tail -1 $(BUILD)/sizes/rules.txt)"
	@$(call timed,signoff tests/cases/sizes.toml) signoff run tests/cases/sizes.toml --only drc,lvs

# Pre-layout switch and channel study on the kit's models, outside CI.
study: | venv
	$(PYTHON) study/switch.py leak iso ron inj inj_vary --jobs $(or $(JOBS),2) --out $(BUILD)/study/switch

# Delay chain sweep before layout, then the extracted nonoverlap at every corner, outside CI.
study-nonoverlap: amux4 | venv
	$(PYTHON) study/nonoverlap.py chain --jobs $(or $(JOBS),2) --out $(BUILD)/study/nonoverlap
	$(PYTHON) study/nonoverlap.py --jobs $(or $(JOBS),2) --out $(BUILD)/study/nonoverlap

# amux4 control on the extracted cells, outside CI: pair candidates, the control benches and the bench costs.
study-control: amux4 | venv
	signoff extract signoff/amux4.toml tchannel select nonoverlap vcm_ref
	$(PYTHON) study/pairs.py --kinds split --cross 4 --corners typ,ff_cold,ss_hot,sf_hot,sf_cold,fs_cold,fs_hot \
	    --jobs $(or $(JOBS),2) --out $(BUILD)/study/pairs
	$(PYTHON) study/control.py --jobs $(or $(JOBS),2) --out $(BUILD)/study/control
	$(PYTHON) study/bench_cost.py --out $(BUILD)/study/cost

clean:
	rm -rf $(BUILD)
