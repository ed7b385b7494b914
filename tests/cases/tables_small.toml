#----------------------------------------------------------------------
# tables_small.toml   small sweep grid for the table tests
#----------------------------------------------------------------------

# The full VGS axis and every length of the full table, with the drain
# at 0, 0.45 and 0.9 V and one body bias, so that lookups run as on the
# full table.
lengths   = [0.15, 0.18, 0.25, 0.3, 0.5, 1.0]
vgs       = [0.0, 1.98, 0.02]
vds       = [0.0, 0.9, 0.45]
vsb       = [0.0, 0.0, 0.1]
width     = 1.0
frequency = 1e6
