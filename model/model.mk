# Long records on the comparator model, outside CI

MODEL_SOURCES := model/cotlatch.sv model/cotlatch_corners.svh
MODEL_CORNERS := tt ss_cold ff_hot

# Offset spread before trim: the rms of the 24 offsets before trim of the
# sign-off run's calibrate bench (8 mismatch samples at each corner)
OFFSET_SIGMA_MV := 3.36

.PHONY: model-runs
model-runs: $(MODEL_CORNERS:%=build/model_runs/%/spread.log) $(MODEL_CORNERS:%=build/model_runs/%/errors.log) \
    $(MODEL_CORNERS:%=build/model_runs/%/recalibration.log)

# Calibrate 1000 offsets drawn from the spread, with the noise voted
build/model_runs/%/spread.log: $(MODEL_SOURCES) bench/model/clocks.sv rtl/cotlatch_calibration.sv bench/model/calibration_spread.sv
	@mkdir -p $(@D)
	iverilog -g2012 -I model $(KIT_DEFINES) -Pcotlatch_spread_bench.CORNER=\"$*\" \
	    -Pcotlatch_spread_bench.SIGMA_MV=$(OFFSET_SIGMA_MV) -Pcotlatch_spread_bench.COUNT=1000 \
	    -o $(@D)/spread.vvp model/cotlatch.sv bench/model/clocks.sv rtl/cotlatch_calibration.sv \
	    bench/model/calibration_spread.sv $(KIT_VERILOG)
	cd $(@D) && vvp -n spread.vvp >spread.log
	@grep -E '^(residual|calibrations)' $@

# Recalibrate 1000 times after drifts drawn from +-5 steps, with the noise voted
build/model_runs/%/recalibration.log: $(MODEL_SOURCES) bench/model/clocks.sv rtl/cotlatch_calibration.sv \
    bench/model/recalibration_spread.sv
	@mkdir -p $(@D)
	iverilog -g2012 -I model $(KIT_DEFINES) -Pcotlatch_recalibration_bench.CORNER=\"$*\" \
	    -Pcotlatch_recalibration_bench.DRIFT_STEPS=5.0 -Pcotlatch_recalibration_bench.COUNT=1000 \
	    -o $(@D)/recalibration.vvp model/cotlatch.sv bench/model/clocks.sv rtl/cotlatch_calibration.sv \
	    bench/model/recalibration_spread.sv $(KIT_VERILOG)
	cd $(@D) && vvp -n recalibration.vvp >recalibration.log
	@grep -E '^(residual|recalibrations|codes|cycles|step)' $@

# Decide 100000 inputs at each overdrive from 0.1 to 1 mV
build/model_runs/%/errors.log: $(MODEL_SOURCES) bench/model/error_rate.sv
	@mkdir -p $(@D)
	iverilog -g2012 -I model -Pcotlatch_error_bench.CORNER=\"$*\" -Pcotlatch_error_bench.COUNT=100000 \
	    -o $(@D)/errors.vvp model/cotlatch.sv bench/model/error_rate.sv
	cd $(@D) && vvp -n errors.vvp >errors.log
	@grep overdrive $@
