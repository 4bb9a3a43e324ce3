* the gain bench of the synthetic block amp
.end
