# Leesteer logic flow target

.PHONY: logic-flow

# Run the stock OpenROAD flow on the logic and print its routing and slack figures
logic-flow:
	@sh flow/logic_flow.sh
