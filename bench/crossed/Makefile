.PHONY: crossed

crossed:
	bash run.sh
