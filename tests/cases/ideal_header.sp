* ideal arms, no kit models
.param tchip=27
