field: mirror_w
value: "wide"
why: a width that is not a number
