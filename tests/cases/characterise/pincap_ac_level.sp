alter vin dc = {{level}}
ac lin 1 {{frequency}} {{frequency}}
echo @level {{level}}
print imag(vin#branch)
destroy all
