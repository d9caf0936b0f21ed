* Range pins from imod through 1k: range 0 up to 6.5 mA, 1 up to 8.5 mA, 2 up to 10.5 mA, 3 above
.param range_code={(imod > 6.5e-3 ? 1 : 0) + (imod > 8.5e-3 ? 1 : 0) + (imod > 10.5e-3 ? 1 : 0)}
vrange1 range1_source 0 {dvdd * floor(range_code / 2)}
vrange0 range0_source 0 {dvdd * (range_code - 2 * floor(range_code / 2))}
rrange1 range1_source range1 1k
rrange0 range0_source range0 1k
