# Search logic through the stock ORFS flow, timed at slow and fast

.PHONY: flow test-flow

flow:
	@python3 flow/run_flow.py

test-flow:
	python3 -m pytest -q tests/test_flow.py
