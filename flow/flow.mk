# the kit's stock OpenROAD flow on the search (the configuration's bench "flow"), in build/flow;
# flow-png renders that run's routed layout to doc/search_layout.png
.PHONY: flow flow-png
flow:
	bash flow/flow.sh

flow-png: flow
	cp build/flow/search_layout.png doc/search_layout.png
