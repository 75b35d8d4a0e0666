OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))
RTL := $(wildcard rtl/*.sv)
LOGIC := build/logic/txclk_loop.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check loop logic clean

all: $(OSDI) $(LOGIC)

build/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(LOGIC): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s txclk_loop -o $@ $(RTL)

test: all
	set -e; for t in tests/test_*.py; do echo "$$t"; python3 $$t; done

# every configuration runs, and any failure fails the target
check: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

loop: all
	signoff sim signoff/txclk.toml loop --corner tt

logic:
	SIGNOFF_DIR=build/runs/logic bash benches/logic.sh

clean:
	rm -rf build
