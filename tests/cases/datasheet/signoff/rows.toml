# a few rows of the limits, with the units and shapes of the real ones
[[spec]]
name = "fullscale_pos"
figure = "fullscale.fs_pos_ma"
min = 19.5
unit = "mA"
about = "coil current at code +255 with the bridge supply at 100 mV, after trim; extracted core, every corner and mismatch"

[[spec]]
name = "noise_fullscale"
figure = "noise.in_rms_ua"
max = 39
unit = "uA rms"
about = "coil-current noise from 1 Hz to 30 kHz at code 255, integrated from .noise; extracted core, every corner"

[[spec]]
name = "offset_before_trim"
figure = "calib.vos_uv"
stretch = true
unit = "uV"
about = "OTA input-referred offset before trim, reported only; every corner and mismatch"

[[spec]]
name = "model_agreement"
figure = "model.fs_err_pct"
max = 1
unit = "%"
about = "|model - transistors| / transistors for the code-255 coil current, both at the same corner"
