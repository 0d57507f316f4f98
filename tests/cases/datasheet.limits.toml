kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "gain_cf"
figure = "chain.gain_cf_err_pct"
min = -2.0
max = 2.0
unit = "%"

[[spec]]
name = "duty_mm"
figure = "top.duty_pct"
min = 48.5
max = 51.5
unit = "%"
samples = 20
