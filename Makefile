PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all python-packages test convert signoff clean

all: rtl

include $(sort $(wildcard mk/*.mk))

# pinned Python packages, installed ahead of every step that runs our Python
python-packages:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

cdac-check gmid-check: python-packages

test: python-packages rtl cdac-check gmid-check
	python3 -m pytest -q tests

convert: python-packages rtl layout
	signoff sim signoff/urbolt.toml converter --corner tt

signoff: rtl layout
	signoff run signoff/urbolt.toml

clean:
	rm -rf build
