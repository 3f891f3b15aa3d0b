LIFTA := target/release/lifta

.PHONY: all cells pins block lib charref views table layers feol abc test split sum datasheets

all: cells block

cells:
	cargo build --release
	$(LIFTA) build hv

pins: cells
	python3 block/pins.py hv

# adder8 placed and routed by OpenROAD once every cell's pins are reached alone, streamed to GDS by
# KLayout, and its logic simulated on the cells' CDL
block: cells pins
	@mkdir -p build/block
	openroad -exit -no_init block/adder8.tcl > build/block/openroad.log 2>&1 || { tail -20 build/block/openroad.log; echo "make block: openroad failed, see build/block/openroad.log"; exit 1; }
	python3 block/stream.py
	python3 benches/adder8.py

# Liberty at both corners from the extracted cells, then the Verilog models from the typical one
lib: cells
	signoff extract signoff/hv.toml
	$(LIFTA) char hv tt_025C_3v30 -j 2
	$(LIFTA) char hv ss_100C_3v00 -j 2
	$(LIFTA) verilog hv

# three carry arcs at tt characterised again and held within 1 % of tests/cases/char/reference_tt.txt.
# It needs make lib first, and fails where a netlist is not the one the reference was made from.
charref:
	cargo run --release --example char_reference

# the views a library user takes, as built; signoff's rebuilt check holds them equal to build/hv
views: lib
	rm -rf lib/hv/lef lib/hv/lib lib/hv/verilog lib/hv/cdl
	mkdir -p lib/hv
	cp -r build/hv/lef build/hv/lib build/hv/verilog build/hv/cdl lib/hv/

# the cells' figures at tt in doc/cells_tt.md, from the Liberty that make lib wrote
table:
	python3 benches/cell_table.py --write doc/cells_tt.md

# Magic's GDS of each .mag goes to build/hv/magic, and the log to a folder of its own, so that
# neither the GDS netlists in build/extracted nor the report of the .mag run is overwritten. The
# folder is emptied first, because signoff extract leaves the GDS of cells it no longer writes.
layers:
	rm -rf build/hv/magic
	signoff extract signoff/hv.toml -D view=mag --to build/hv/magic --out build/signoff/hv-magic
	python3 checks/layers.py

# the kit's full KLayout deck with its front-end rules switched on, on every cell placed between two
# tap_1 and on the routed block as it is. It needs make cells and make block first.
feol:
	python3 checks/feol.py -j 2

# both corners' Liberty as ABC reads it, with the cells of lib/hv/yosys/dont_use.txt left out. It
# needs make lib first.
abc:
	python3 checks/abc_read.py

# one page for each cell in doc/datasheets. It needs make lib and signoff run signoff/hv.toml first,
# because the adders' carry figures exist only in signoff's report. Pictures are drawn again only where
# the GDS differs from the one a picture records.
datasheets:
	python3 benches/datasheet.py

# a failed stage fails the target only at the end, so that CI still prints the open
# items and the times. signoff is not started after a failed build, to avoid judging
# views left from an earlier one. Budgets are in seconds on 2 cores.
test:
	@status=0; built=yes; \
	begin=$$(date +%s); \
	cargo test || status=1; \
	tests=$$(( $$(date +%s) - begin )); \
	begin=$$(date +%s); \
	$(MAKE) --no-print-directory cells || { status=1; built=no; }; \
	cells=$$(( $$(date +%s) - begin )); \
	lib=0; abc=0; block=0; feol=0; sum=0; layers=0; benches=0; report=0; signoff=0; mag=0; sheets=0; \
	if [ $$built = yes ]; then \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory lib || status=1; \
		lib=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		python3 -m unittest checks/test_abc_read.py || status=1; \
		$(MAKE) --no-print-directory abc || status=1; \
		abc=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory block || status=1; \
		block=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		python3 -m unittest checks/test_feol.py || status=1; \
		$(MAKE) --no-print-directory feol || status=1; \
		feol=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory sum || status=1; \
		sum=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		python3 -m unittest checks/test_layers.py || status=1; \
		$(MAKE) --no-print-directory layers || status=1; \
		layers=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		python3 -m unittest benches/test_carry.py benches/test_adder8.py benches/test_sum_block.py benches/test_cell_table.py block/test_pins.py block/test_stream.py || status=1; \
		benches=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		signoff extract signoff/hv.toml || status=1; \
		$(LIFTA) report hv --pending signoff/pending || status=1; \
		report=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		signoff run signoff/hv.toml || status=1; \
		signoff=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		signoff run signoff/hv.toml -D view=mag --only drc,lvs,lef || status=1; \
		mag=$$(( $$(date +%s) - begin )); \
		begin=$$(date +%s); \
		python3 -m unittest benches/test_carry_split.py || status=1; \
		benches=$$(( benches + $$(date +%s) - begin )); \
		test -s build/signoff/hv-gds/report.json || { echo "make test: no build/signoff/hv-gds/report.json"; status=1; }; \
		begin=$$(date +%s); \
		python3 -m unittest benches/test_datasheet.py || status=1; \
		python3 benches/datasheet.py --check || status=1; \
		sheets=$$(( $$(date +%s) - begin )); \
	else \
		echo "make test: signoff run signoff/hv.toml not started, because make cells failed"; \
	fi; \
	echo; echo "open items in signoff/pending:"; cat signoff/pending; \
	echo; echo "stage times against their budgets (s, 2 cores):"; \
	total=0; \
	for row in "cargo test:$$tests:240" "make cells:$$cells:120" "make lib:$$lib:480" "ABC read:$$abc:5" \
		"make block:$$block:240" "feol check:$$feol:80" "SUM bench:$$sum:60" "layer check:$$layers:15" \
		"bench tests:$$benches:60" "carry report:$$report:10" "signoff run hv:$$signoff:360" "signoff run mag:$$mag:20" \
		"datasheets:$$sheets:10"; do \
		name=$${row%%:*}; rest=$${row#*:}; spent=$${rest%%:*}; budget=$${rest#*:}; total=$$(( total + spent )); \
		note=; [ $$spent -le $$budget ] || note="  over"; \
		printf '  %-16s %5s %5s%s\n' "$$name" $$spent $$budget "$$note"; \
	done; \
	note=; [ $$total -le 3000 ] || note="  over"; \
	printf '  %-16s %5s %5s%s\n' "total" $$total 3000 "$$note"; \
	exit $$status

# the carry penalty split into junctions and wiring, with each adder's carry-wiring budget. It is
# not part of make test, and it extracts the cells again so that the table matches the commit.
split: cells
	signoff extract signoff/hv.toml
	python3 benches/carry_split.py --write doc/carry_split.md fa_mirror_1 fa_even_1 fa_odd_1 fa_mirror_2 fa_static_1

# bit 2's SUM delay in the routed block against the typical Liberty. It needs make block and the
# Liberty first and is not part of make test. fa_odd_1's own extraction gives the part of sum[2]'s
# capacitance that the Liberty already holds.
sum:
	signoff extract signoff/hv.toml lifta_hv__fa_even_1 lifta_hv__fa_odd_1
	rm -rf build/block/extracted
	@mkdir -p build/block/extracted
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc block/extract.tcl > build/block/extracted/extract.log 2>&1 || { tail -5 build/block/extracted/extract.log; echo "make sum: Magic failed, see build/block/extracted/extract.log"; exit 1; }
	python3 benches/sum_block.py
