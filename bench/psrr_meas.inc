let rejection = -db(v(vout))
meas ac psrr_db find rejection at=100k
meas ac psrr_min_db min rejection
meas ac f_psrr_min when rejection=psrr_min_db
let f_psrr_min_mhz = f_psrr_min / 1e6
echo "psrr_min_mhz = $&f_psrr_min_mhz"
