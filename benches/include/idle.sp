* Inputs idle through 50 ohm each into one shared 10 nF, and the logic pins idle through 1k with the trim at mid-scale

rsrcp mid dinp 50
rsrcn mid dinn 50
cmid mid 0 10n

rt4 dvdd trim4 1k
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 0 1k
rdone done 0 1k
rclk cmp_clk 0 1k
