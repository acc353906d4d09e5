* Band setting of the 915 MHz configuration (signoff/bucs915.toml): the
* carrier of every bench's tone, in Hz, and the level of the band pin, as a
* fraction of the supply (1 selects the 915 MHz offset of the ladder)
.param carrier=915e6
.param band=1
* lower end in mV of the trim bench's 4 mV bracket away from the trim
* condition: the fast corner reads within about 1 mV of the trim
.param corner_bracket_mv=23
