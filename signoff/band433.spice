* Band setting of the 433.92 MHz configuration (signoff/bucs.toml): the
* carrier of every bench's tone, in Hz, and the level of the band pin, as a
* fraction of the supply (0 selects the 433.92 MHz offset of the ladder)
.param carrier=433.92e6
.param band=0
* lower end in mV of the trim bench's 4 mV bracket away from the trim
* condition: the corners raise the threshold by up to about 5 mV from the trim
.param corner_bracket_mv=26
