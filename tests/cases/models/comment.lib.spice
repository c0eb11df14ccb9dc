* Test case: made-up model library whose device file continues a card past a comment
.lib tt
.include continuous/global.spice
.include continuous/fets_comment.spice
.endl tt
