#-----------------------------------------------------------------------------------------------
# flow.mk   trim register through the stock ORFS flow
#-----------------------------------------------------------------------------------------------
.PHONY: flow
# 110 to 120 s on two cores, in build/flow
flow:
	bash flow/run.sh
