.PHONY: crossings mismatch

# corners that the lock does not hold: outside CI, results in the README
crossings: cosim layout
	signoff run benches/crossings.toml

mismatch: cosim layout
	signoff run benches/mismatch.toml

.PHONY: trim-codes
trim-codes: setup cosim layout
	signoff run benches/trim_codes.toml
