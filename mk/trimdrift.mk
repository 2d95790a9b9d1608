TRIMDRIFT := build/trimdrift

.PHONY: trimdrift

# TRIM DRIFT
# a retrim at 27 C at each process corner, then its code held at -40 and 85 C, outside CI
trimdrift: logic extracted $(VENV)/ready
	rm -rf $(TRIMDRIFT) && mkdir -p $(TRIMDRIFT)
	$(PYTHON) scripts/trimdrift.py $(TRIMDRIFT) > $(TRIMDRIFT)/record.part
	mv $(TRIMDRIFT)/record.part $(TRIMDRIFT)/record.txt
	cat $(TRIMDRIFT)/record.txt
