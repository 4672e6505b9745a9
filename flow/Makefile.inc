# STOCK OPENROAD FLOW
# Not part of all: the signoff bench runs it, in about the time given in the
# bench's entry.
.PHONY: flow

flow:
	flow/run.sh
