# ==============================================================================
# plots.mk   Datasheet plots from typical-corner runs, outside CI
# ==============================================================================

PLOTS_WORK := build/plots
PLOTS_RUN   = signoff sim signoff/eggmar.toml $(1) --corner tt --samples 0 -j 1 --out $(PLOTS_WORK)/$(1)
PLOTS_DATA  = $(PLOTS_WORK)/$(1)/spec/$(1)/tt

.PHONY: plots plots-runs

# The three runs are made by a second make so that they run side by side.
plots: all layout-plot
	rm -f $(PLOTS_WORK)/*.log
	$(MAKE) --no-print-directory -j3 plots-runs
	gnuplot -e "data='$(call PLOTS_DATA,model)/model_ac.dat'; output='doc/img/gain_tt.png'; label='Closed-loop gain, tt, extracted core, choppers held (model bench)'" scripts/plot_gain.gp
	gnuplot -e "data='$(call PLOTS_DATA,model)/model_noise.dat'; output='doc/img/noise_tt.png'; label='Input noise density, tt, extracted core, estimate from .noise (model bench)'" scripts/plot_noise.gp
	gnuplot -e "data='$(call PLOTS_DATA,function)/function.dat'; output='doc/img/function_tt.png'; label='Function bench, tt, extracted core: 2 mV peak at 1 kHz'" scripts/plot_output.gp
	gnuplot -e "data='$(call PLOTS_DATA,selftest)/selftest.dat'; output='doc/img/selftest_tt.png'; label='Self-test sequence, tt, extracted core, eggmar\\_seq in the run'; vdd=1.2" scripts/plot_selftest.gp
	tclsh scripts/model.tcl spectrum $(call PLOTS_DATA,model)/model_thd.dat $(PLOTS_WORK)/spectrum_tt.txt
	gnuplot -e "data='$(PLOTS_WORK)/spectrum_tt.txt'; output='doc/img/spectrum_tt.png'; label='Model output spectrum, tt, 2 mV peak at 400 Hz (real-number model)'" scripts/plot_spectrum.gp

plots-runs: $(PLOTS_WORK)/model.log $(PLOTS_WORK)/function.log $(PLOTS_WORK)/selftest.log

$(PLOTS_WORK)/%.log:
	@mkdir -p $(@D)
	$(call PLOTS_RUN,$*) > $@.part 2>&1
	mv $@.part $@
