# Cells of signoff/prims.toml, built from source into build/
ASCSTACK ?= ascstack
BUILD ?= build

cells:
	$(ASCSTACK) prim cascode --wcs 40u --fingers 10 --shared-diff --name cascode_10f --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 40u --fingers 10 --name cascode_10f_mid --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 4u --fingers 2 --shared-diff --name cascode_2f --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 100u --fingers 20 --shared-diff --name cascode_20f --build $(BUILD)
	$(ASCSTACK) prim cascode --wcs 8u --wcg 12u --fingers 4 --name cascode_4f_wcg --build $(BUILD)

test:
	python3 -m pytest -q

clean:
	rm -rf $(BUILD)

.PHONY: cells test clean
