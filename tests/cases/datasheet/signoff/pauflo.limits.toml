# Miniature limits for the datasheet tests, two corners

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

# Output power and efficiency

[[spec]]
name = "pout_peak"
figure = "fullscale.pout_dbm"
min = 10
unit = "dBm"
about = "Peak output power"

[[spec]]
name = "de_float_6db"
figure = "backoff.de6_pct"
min = 20
unit = "%"
about = "Drain efficiency at 6 dB back-off"

[[spec]]
name = "band_flatness"
figure = "band.spread_db"
max = 1.5
unit = "dB"
corners = ["tt"]
about = "Spread of peak output power across the band"

# Main function

[[spec]]
name = "function"
figure = "function.order_errors"
max = 0
about = "Dwells whose output does not rise"

# Reliability

[[spec]]
name = "float_stress"
figure = "stress.vmax_v"
max = 1.6
unit = "V"
about = "Largest device voltage in a floated cell"

[[spec]]
name = "mismatch_monotonic"
figure = "segment.step_lsb"
min = 0
samples = 3
unit = "LSB"
about = "Output rise from code 3 to code 4 under mismatch"

# Envelope model; its agreement is a bench of its own

[[spec]]
name = "mode_step"
figure = "model.mode_step_db"
max = 0.5
unit = "dB"
about = "Output step at the mode switch after trim"

[[spec]]
name = "mode_step_untrimmed"
figure = "model.mode_step_raw_db"
stretch = true
unit = "dB"
about = "Output step at the mode switch before trim"

[[spec]]
name = "model_fullscale"
figure = "agreement.error_fs_db"
max = 0.5
unit = "dB"
about = "Model error against the transistors at full scale"

# Stretch

[[spec]]
name = "hd3_peak"
figure = "fullscale.hd3_dbc"
max = -35
unit = "dBc"
stretch = true
about = "Third harmonic at peak output"
