* Band setting of the 915 MHz configuration (signoff/bucs915.toml): the
* carrier of every bench's tone, in Hz, and the level of the band pin, as a
* fraction of the supply (1 selects the 915 MHz offset of the ladder)
.param carrier=915e6
.param band=1
