# Tone and timing margins, run outside CI

RECALIBRATION_TONES := build/recalibration_tones
RECALIBRATION_BENCHES := recalibrate recalibrate_tone recalibrate_tone_60 recalibrate_tone_125

.PHONY: recalibration-tones short-margins

# Recalibrate at tt without a tone and with 50 mV peak at 20, 60 and 125 MHz
recalibration-tones: all
	signoff sim bench/crossings/recalibration_tones.toml $(RECALIBRATION_BENCHES) --corner tt -j 2 --out $(RECALIBRATION_TONES)
	@printf '%-22s %10s %6s %16s\n' bench code_after steps offset_after_mv
	@for bench in $(RECALIBRATION_BENCHES); do \
	    awk -v bench=$$bench ' \
	        /^(code_after|steps|offset_after_mv) = / { value[$$1] = $$3; found++ } \
	        END { \
	            if (found != 3) { print bench ": figures missing from its log"; exit 1 } \
	            printf "%-22s %10s %6s %16s\n", bench, value["code_after"], value["steps"], value["offset_after_mv"] \
	        }' $(RECALIBRATION_TONES)/spec/$$bench/tt/command.log || exit 1; \
	done

SHORT_MARGINS := build/short_margins

# Calibrate at tt with 50 mV peak at 60 and 125 MHz, and decide inputs that move 0.95 to
# 0.8 ns before their edge at ss_cold, vcm 1.0 V
short-margins: all
	signoff sim bench/crossings/short_margins.toml calibrate_tone_60 calibrate_tone_125 --corner tt -j 2 --out $(SHORT_MARGINS)/tones
	signoff sim bench/crossings/short_margins.toml decide_late_095 decide_late_090 decide_late_085 decide_late_080 --corner ss_cold --at vcm=1.0 -j 2 --out $(SHORT_MARGINS)/late
