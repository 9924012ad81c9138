LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*

logic: build/logic/sar_logic_gates.spice build/logic/sar_logic_cosim.spice build/logic/sar_logic_cosim.vvp

build/logic/sar_logic.v build/logic/sar_logic.json &: rtl/sar_logic.sv mk/logic.mk
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_liberty -lib $(LOGIC_LIB); \
	  read_slang rtl/sar_logic.sv --top sar_logic --keep-hierarchy; \
	  rename sar_core\$$sar_logic.core sar_core; \
	  chtype -map sar_core\$$sar_logic.core sar_core sar_logic; \
	  hierarchy -check -top sar_logic; \
	  synth -top sar_logic; \
	  dfflibmap -liberty $(LOGIC_LIB) $(LOGIC_DONT_USE); \
	  opt_merge -share_all; \
	  abc -liberty $(LOGIC_LIB) $(LOGIC_DONT_USE); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -q -o build/logic/stat.txt stat -liberty $(LOGIC_LIB); \
	  write_verilog -noattr -noexpr build/logic/sar_logic.v; \
	  write_json build/logic/sar_logic.json"

build/logic/sar_logic_gates.spice: build/logic/sar_logic.json scripts/logic_views.py
	$(PYTHON) scripts/logic_views.py gates build/logic/sar_logic.json $@

build/logic/sar_logic_cosim.spice build/logic/sar_logic_cosim.v &: build/logic/sar_logic.json scripts/logic_views.py
	$(PYTHON) scripts/logic_views.py cosim build/logic/sar_logic.json build/logic/sar_logic_cosim.spice

build/logic/sar_logic_cosim.vvp: build/logic/sar_logic.v build/logic/sar_logic_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s sar_logic_cosim -o $@ \
	  $(LOGIC_VERILOG)/primitives.v $(LOGIC_VERILOG)/sky130_fd_sc_hd.v $^
