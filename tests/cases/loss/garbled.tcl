# Not an evaluation: a stray text file in place of one
this is not a dict {
