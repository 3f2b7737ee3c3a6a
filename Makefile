# ORISCA: benches, sign-off and tests
CONFIG := signoff/orisca.toml
PYTHON ?= python3

.PHONY: check test signoff demo lock sim clean

check: test signoff

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=int1_settle CORNER=ss_hot
BENCH ?= modulator
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo:
	signoff sim $(CONFIG) modulator --corner tt | tee build/demo.log
	@grep -h "decoded_mean_v\|error_pct" build/signoff/orisca.sim.modulator/spec/modulator/tt/run.log

# the limits are the locked copy; only this target reads outside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
