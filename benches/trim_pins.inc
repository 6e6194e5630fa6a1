* trim pins held at a fixed code in normal mode
.param trim0_level={dvdd*(tcode-2*floor(tcode/2))}
.param trim1_level={dvdd*(floor(tcode/2)-2*floor(tcode/4))}
.param trim2_level={dvdd*(floor(tcode/4)-2*floor(tcode/8))}
.param trim3_level={dvdd*(floor(tcode/8)-2*floor(tcode/16))}
.param trim4_level={dvdd*floor(tcode/16)}
vtrim0 trim0_drive 0 dc {trim0_level}
vtrim1 trim1_drive 0 dc {trim1_level}
vtrim2 trim2_drive 0 dc {trim2_level}
vtrim3 trim3_drive 0 dc {trim3_level}
vtrim4 trim4_drive 0 dc {trim4_level}
