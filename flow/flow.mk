# FLOW
.PHONY: flow
flow:
	python3 -m flow.run
