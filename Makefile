# Two entry points: make study (the characterisation) and make check (the tests, the sample and signoff)

FLAVOURS ?= R,L,SL
CORNERS ?= tt

.PHONY: study sample check netlists

netlists:
	bin/betsi netlists

study: netlists
	bin/betsi devices --set full --flavours $(FLAVOURS)
	bin/betsi liberty --set full --flavours $(FLAVOURS) --corners $(CORNERS)
	bin/betsi pincap --set full --flavours $(FLAVOURS) --corners $(CORNERS)
	bin/betsi predict --set full --flavours $(FLAVOURS) --supplies 0.7,0.45 --temps 25,125
	# the lut predictor's search stops on one aborted table bench (signoff/pending, betsi:tid/lut-search)
	bin/betsi tid --flavours $(FLAVOURS) --predictors ngspice,ieff --commit 1

sample: netlists
	bin/betsi devices --set sample --flavours $(FLAVOURS)
	bin/betsi liberty --set sample --flavours $(FLAVOURS) --corners $(CORNERS)
	bin/betsi pincap --set sample --flavours $(FLAVOURS) --corners $(CORNERS)
	bin/betsi predict --set sample --flavours $(FLAVOURS) --supplies 0.7,0.45 --temps 25,125

check:
	bin/check
