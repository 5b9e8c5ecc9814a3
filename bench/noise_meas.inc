* integrated over the sweep, 10 hz to 10 mhz
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
