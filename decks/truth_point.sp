echo @point {{index}}
{{levels}}
op
echo @tran {{index}}
{{prints}}
destroy all
