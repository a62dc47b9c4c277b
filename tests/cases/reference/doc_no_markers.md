# A document without the comparison's markers

Text only.
