PYTHON ?= python3
CONFIG = signoff/bosrin.toml

.PHONY: typical test unit signoff sizing headroom plots corners blocks clean

typical:
	signoff sim $(CONFIG) osc --corner tt

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff:
	signoff run $(CONFIG)

sizing:
	$(PYTHON) -m model.sizing

headroom:
	$(PYTHON) -m benches.headroom

plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

corners:
	for bench in osc tuning supply_ramp; do \
	  for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

.PHONY: replica-noise
replica-noise:
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) replica_noise --corner $$corner --at vctrl=0.3; \
	done

blocks:
	signoff sim $(CONFIG) bias_block --corner tt
	signoff sim $(CONFIG) v2i_block --corner tt --at vctrl=0.3
	signoff sim $(CONFIG) conv_block --corner tt

clean:
	rm -rf build
