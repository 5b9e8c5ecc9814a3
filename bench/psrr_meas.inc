let rejection = -db(v(vout))
meas ac psrr_db find rejection at=100k
meas ac psrr_min_db min rejection
* the lowest point itself is a touch, not a crossing: take the fall through 0.01 db above it
let psrr_near_min = psrr_min_db + 0.01
meas ac f_psrr_min when rejection=psrr_near_min fall=1
let f_psrr_min_mhz = f_psrr_min / 1e6
echo "psrr_min_mhz = $&f_psrr_min_mhz"
