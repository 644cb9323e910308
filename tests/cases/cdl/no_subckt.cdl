* only a comment
