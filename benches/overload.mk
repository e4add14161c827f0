# Overload run of the whole converter, outside CI

overload_default_goal := $(.DEFAULT_GOAL)

.PHONY: overload

# One run at the fast, hot corner, then its result page
overload: netlists packages layout
	signoff validate benches/overload.toml
	mkdir -p build/overload
	signoff sim benches/overload.toml overload --corner ff_1p32V_70C --out build/signoff/overload_ff_1p32V_70C -j 1 \
	  2>&1 | tee build/overload/ff_1p32V_70C.log
	$(PYTHON) benches/post_overload.py build/signoff/overload_ff_1p32V_70C --report doc/overload.rst --command 'make overload'

.DEFAULT_GOAL := $(overload_default_goal)
