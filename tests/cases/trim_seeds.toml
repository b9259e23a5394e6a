# ----------------------------------------------------------------------------
# trim_seeds.toml  two trim rows for the summary's test
# ----------------------------------------------------------------------------

[[spec]]
name   = "trim_dnl_noiseless"
figure = "trim.dnl_noiseless_lsb"
max    = 0.35

[[spec]]
name   = "trim_sndr"
figure = "trim.sndr_db"
min    = 57

[[spec]]
name    = "trim_sndr_59"
figure  = "trim.sndr_db"
min     = 59
stretch = true
