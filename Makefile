# konari-wake
CORNER ?= tt
TEMP ?= 27
PYTHON ?= python3
CONFIG := signoff/konari_wake.toml

.PHONY: test build pytest logic signoff pending sim clean

test:
	@start=$$(date +%s); \
	status=0; \
	$(MAKE) --no-print-directory build || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

build: logic

logic:
	bash tb/run.sh tb
	bash tb/run.sh reset

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending (figures not met and parts not built yet):"
	@cat signoff/pending

sim:
	$(PYTHON) benches/rx.py --corner $(CORNER) --temp $(TEMP)

clean:
	rm -rf build
