# doc/dco_period.png and doc/transfer.png are generated: the two benches of
# benches/plots.toml (benches/dco_curves.py and benches/transfer.py) write
# them at tt, from pair runs of the extracted core and from the model; outside CI
.PHONY: plots
plots: setup cosim layout
	signoff run benches/plots.toml
