# register: self-checking bench and reset test in Icarus, and the stock flow

.PHONY: logic flow

logic:
	signoff sim signoff/urbolt.toml logic --corner tt --out build/logic

# about 4 CPU minutes on two cores
flow:
	signoff sim signoff/urbolt.toml flow --corner tt --out build/flow
