# SEQUENCER
RTL_BUILD := build/rtl
SEQ_RTL := rtl/bagwin_seq.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: rtl cosim reset seq-test

rtl: cosim

# d_cosim loads these images, so the module is each one's only root
cosim: $(RTL_BUILD)/bagwin_seq.vvp $(RTL_BUILD)/bagwin_seq16.vvp

$(RTL_BUILD)/bagwin_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s bagwin_seq -o $@ $(SEQ_RTL)

# Sixteen channels, for a cascade of two cores
$(RTL_BUILD)/bagwin_seq16.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s bagwin_seq -P bagwin_seq.CHANNELS=16 -o $@ $(SEQ_RTL)

$(RTL_BUILD)/%_tb.vvp: tests/rtl/%_tb.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_tb -o $@ $(SEQ_RTL) $<

$(RTL_BUILD)/%_tb16.vvp: tests/rtl/%_tb.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_tb -P $*_tb.CHANNELS=16 -o $@ $(SEQ_RTL) $<

# TESTS
# vvp -N turns the benches' $stop into a non-zero exit. Both widths run even after the
# first fails, so each prints its figure.
reset: $(RTL_BUILD)/bagwin_seq_reset_tb.vvp $(RTL_BUILD)/bagwin_seq_reset_tb16.vvp
	@status=0; for image in $^; do vvp -N $$image </dev/null || status=1; done; exit $$status

seq-test: $(RTL_BUILD)/bagwin_seq_tb.vvp $(RTL_BUILD)/bagwin_seq_tb16.vvp
	@status=0; for image in $^; do vvp -N $$image </dev/null || status=1; done; exit $$status
