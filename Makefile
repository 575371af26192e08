# coign and bg_ua: make builds every layout and netlist, make test runs the tests and the sign-off

SHELL := /bin/bash

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LIBRARY := coign.tcl $(wildcard coign/*.tcl)

CASES := q q_bare q24 q_small guard_q guard_q24_ntap r r_bg r_blocks r_bare guard_r r_wide r_short n4 mp3 ota_in pair_ab pair_lvt bias bias_unit500 sink mp_lvt guard_q_ota_in c1p c_wl
# tclsh tests of the studies and the bench readers, run after the Magic tests
STUDY_TESTS := tests/res_segment_study.tcl tests/mos_mismatch_study.tcl tests/static_guard.tcl tests/hand_sizing.tcl tests/tc_with_tc1.tcl tests/vref_check.tcl tests/life_check.tcl tests/loop.tcl tests/startup_guard.tcl tests/startup_offset.tcl tests/startup_mc.tcl

CASE_FILES := $(foreach case,$(CASES),build/cases/$(case).mag)

.PHONY: all cases bg_ua rules test tests signoff pending verdicts tools clean

all: cases bg_ua

tools:
	@for tool in magic netgen ngspice tclsh signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH"; exit 1; }; \
	done
	@test -f "$(MAGICRC)" || { echo "missing PDK: no $(MAGICRC) (set PDK_ROOT)"; exit 1; }

cases: tools $(CASE_FILES)

# Magic exits 0 after a script error, so the runner sets the code and the
# outputs are checked here as well.
build/cases/%.mag: tests/cases/%.tcl tests/run_case.tcl $(LIBRARY)
	@mkdir -p build/cases
	COIGN_OUT=build/cases COIGN_CASE=$< $(MAGIC) tests/run_case.tcl </dev/null >build/cases/$*.log 2>&1 \
	    || { tail -n 20 build/cases/$*.log; exit 1; }
	@test -f build/cases/$*.spice -a -f build/cases/$*.lef || { echo "$*: no .spice or .lef written"; exit 1; }

# bg_ua schematic: the generated parts ahead of the hand-written blocks
bg_ua: build/bg_ua/bg_ua.spice

design/bg_ua/parts.spice: design/bg_ua/parts.tcl design/bg_ua/sizing.tcl
	tclsh design/bg_ua/parts.tcl design/bg_ua/sizing.tcl $@

build/bg_ua/bg_ua.spice: design/bg_ua/parts.spice design/bg_ua/bg_ua.spice
	@mkdir -p build/bg_ua
	cat $^ >$@

# the layout rule check alone, as the planted layout faults run it
rules: cases
	@tclsh tests/layout_check_all.tcl build/cases $(CASES)

# ring cases place cells that other cases wrote
build/cases/guard_q.mag: build/cases/q.mag
build/cases/guard_q24_ntap.mag: build/cases/q24.mag
build/cases/guard_r.mag: build/cases/r.mag
build/cases/guard_q_ota_in.mag: build/cases/q.mag build/cases/ota_in.mag

test: cases bg_ua
	@$(MAKE) --no-print-directory tests signoff pending verdicts

tests:
	@$(MAGIC) tests/run.tcl </dev/null >build/tests.log 2>&1; status=$$?; \
	    grep -E '^(pass|FAIL|miss|note) |^[0-9]+ passed, [0-9]+ failed$$' build/tests.log; \
	    grep -qE '^[0-9]+ passed, [0-9]+ failed$$' build/tests.log \
	        || { echo "the tests did not finish"; tail -n 20 build/tests.log; exit 1; }; \
	    exit $$status
	@for study in $(STUDY_TESTS); do \
	    tclsh $$study >build/$$(basename $$study .tcl).log 2>&1; status=$$?; \
	    grep -E '^(pass|FAIL) |^[0-9]+ passed, [0-9]+ failed$$' build/$$(basename $$study .tcl).log; \
	    grep -qE '^[0-9]+ passed, [0-9]+ failed$$' build/$$(basename $$study .tcl).log \
	        || { echo "$$study did not finish"; tail -n 20 build/$$(basename $$study .tcl).log; exit 1; }; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

signoff:
	@signoff run signoff/coign.toml 2>&1 | tee build/signoff-coign.out; exit $${PIPESTATUS[0]}
	@signoff run signoff/bg_ua.toml 2>&1 | tee build/signoff-bg_ua.out; exit $${PIPESTATUS[0]}
	@tclsh benches/bg_ua/vref_check.tcl build/signoff/bg_ua 2>&1 | tee build/vref_check.out; exit $${PIPESTATUS[0]}

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

verdicts:
	@grep -h '^SIGNOFF ' build/signoff-*.out
	@echo "tests: $$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/tests.log | tail -n 1)"
	@for study in $(STUDY_TESTS); do \
	    echo "$$study: $$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/$$(basename $$study .tcl).log | tail -n 1)"; \
	done

clean:
	rm -rf build
