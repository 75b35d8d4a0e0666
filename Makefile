OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))
RTL := $(wildcard rtl/*.sv)
LOGIC := build/logic/loop_logic.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check loop logic crossings clean

all: $(OSDI) $(LOGIC)

build/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(LOGIC): benches/loop_logic.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s loop_logic -o $@ $^

test: all
	set -e; for t in tests/test_*.py; do echo "$$t"; python3 $$t; done

# every configuration runs, and any failure fails the target
check: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

loop: all
	signoff sim signoff/txclk.toml loop --corner tt

logic:
	SIGNOFF_DIR=build/runs/logic bash benches/logic.sh

# The block decks at the two crossings of the specification's range, outside CI: the output buffer at
# 0.8 and 0.6 V peak differential, the divider at both ends of its input range at 0.6 V and at 5.8 GHz
# with 0.8 V. Both blocks also run at 0.5 V, a little under the DCO's smallest swing at the low end of
# its bank, the divider at 4.2 and 5.6 GHz, each at the decks' 0.6 V common mode and at the tank's
# common mode of the corner. Every divider case also runs the deck's restarts. Every case runs, and any
# failure fails the target.
crossings:
	status=0; for corner in ss_cold ff_hot; do \
	    case $$corner in ss_cold) vcm=0.509 ;; ff_hot) vcm=0.471 ;; esac; \
	    for amp in 0.4 0.3; do benches/run_block.sh outbuf $$corner amp=$$amp || status=1; done; \
	    for fin in 4.3e9 5.8e9; do benches/run_block.sh divider $$corner fin=$$fin amp=0.6 || status=1; done; \
	    benches/run_block.sh divider $$corner fin=5.8e9 amp=0.8 || status=1; \
	    for cm in 0.6 $$vcm; do \
	        benches/run_block.sh outbuf $$corner amp=0.25 vcm=$$cm || status=1; \
	        for fin in 4.2e9 5.6e9; do benches/run_block.sh divider $$corner fin=$$fin amp=0.5 vcm=$$cm || status=1; done; \
	    done; \
	done; exit $$status

clean:
	rm -rf build
