.PHONY: crossings mismatch

# corners that the lock does not hold: outside CI, results in the README
crossings: cosim layout
	signoff run benches/crossings.toml

mismatch: cosim layout
	signoff run benches/mismatch.toml
