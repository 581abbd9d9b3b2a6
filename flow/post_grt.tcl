# Constraints after global routing

# Read the constraints again, because the reference SDC step redefines ck_sam
# with the default waveform
read_sdc $::env(SAR_SDC)
