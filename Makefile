PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all test convert signoff clean

all: rtl

include $(sort $(wildcard mk/*.mk))

test: rtl cdac-check gmid-check
	python3 -m pytest -q tests

convert: rtl
	signoff sim signoff/urbolt.toml converter --corner tt

signoff: rtl
	signoff run signoff/urbolt.toml

clean:
	rm -rf build
