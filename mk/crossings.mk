# block benches at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: netlists
	signoff run benches/crossings/crossings.toml
