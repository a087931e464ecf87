# FLOW
.PHONY: flow flow16
flow:
	python3 -m flow.run

flow16:
	python3 -m flow.run --channels 16
